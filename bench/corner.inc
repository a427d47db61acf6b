* Corner of an AC response
* Reads the complex vector response in the current AC plot. Sets g0_db, its
* gain at 1 kHz, and fc, the first frequency where it falls 3.0103 dB below
* that. fc stays -1 where the response never falls that far.
let response_db = db(response)
let g0_db = -1000
meas ac g0_db find response_db at=1k
let response_rel = response_db - g0_db
let fc = -1
meas ac fc when response_rel=-3.0103 fall=1
