* Corner of an AC response
* Reads corner_response, a string variable that holds the response as an
* expression of the deck's nodes (for example "v(outp) - v(outn)"). Sweeps
* from 1 kHz to 3 MHz at 100 points a decade and sets response_rel, the
* response in dB against its gain at 1 kHz, g0_db, that gain, and fc, the
* first frequency where it falls 3.0103 dB below it. The sweep's plot is left
* current, so pieces that read the response over frequency (shape.inc) and
* other figures of the same sweep follow on it. fc stays -1 where the
* response never falls that far.
ac dec 100 1k 3meg
let response = $corner_response
let response_db = db(response)
let g0_db = -1000
meas ac g0_db find response_db at=1e3
let response_rel = response_db - g0_db
let fc = -1
meas ac fc when response_rel=-3.0103 fall=1
