* Trim word from a code
* Reads code (0 to 127) and trim_level (the pin level for a one, in volts),
* and sets the deck's pin sources Vc2..Vc0 (thermometer, filled from
* trim_coarse[0]) and Vf4..Vf0 (binary). alter takes effect at the next
* analysis, so no reset is needed, which would rebuild the whole circuit.
let program_coarse = floor(code/32)
let program_fine = code - 32*program_coarse
let program_v = trim_level*(program_coarse ge 3)
alter Vc2 dc = $&program_v
let program_v = trim_level*(program_coarse ge 2)
alter Vc1 dc = $&program_v
let program_v = trim_level*(program_coarse ge 1)
alter Vc0 dc = $&program_v
let program_v = trim_level*floor(program_fine/16)
alter Vf4 dc = $&program_v
let program_v = trim_level*(floor(program_fine/8) - 2*floor(program_fine/16))
alter Vf3 dc = $&program_v
let program_v = trim_level*(floor(program_fine/4) - 2*floor(program_fine/8))
alter Vf2 dc = $&program_v
let program_v = trim_level*(floor(program_fine/2) - 2*floor(program_fine/4))
alter Vf1 dc = $&program_v
let program_v = trim_level*(program_fine - 2*floor(program_fine/2))
alter Vf0 dc = $&program_v
