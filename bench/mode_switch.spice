Javrel mode switch bench
* Closed mode T: real part of the impedance from the virtual ground into a
* switched sub-array at 1 MHz, which is the resistance in series with it.
* Open switches: change of the current into the virtual ground while the
* plate node swings 0.35 V either side of vdd/2, with the sub-array on
* (hold T open) and off (mode T open).

.param vdd=1.8
.options num_threads=1
.include ../spice/cint.spice

Vsup vdd 0 {vdd}
Vhi hi 0 {vdd}
Vlo lo 0 0

* Closed T, INT1's sub-array
Vvg vg 0 dc {vdd/2} ac 1
Vplate plate 0 {vdd/2}
Xclosed vg plate hi lo vdd 0 csub w=18.94

* Open switches, the plate swept about vdd/2
Vmid swing_mid 0 {vdd/2}
Vswing swing swing_mid 0
Vvg_on vg_on 0 {vdd/2}
Vvg_off vg_off 0 {vdd/2}
Xon vg_on swing hi lo vdd 0 csub w=18.94
Xoff vg_off swing lo hi vdd 0 csub w=18.94

.control
* Series resistance of the closed T
ac lin 1 1meg 1meg
let ron_ohm = real(1/(-i(Vvg)))
print ron_ohm

* Leak of the open switches into vg, against its value at vdd/2
dc Vswing -0.35 0.35 0.05
* Index of the sweep point at vdd/2, the middle one of the odd count
let at_mid = floor(length(v(swing)) / 2)
let i_on = -i(Vvg_on)
let i_off = -i(Vvg_off)
let leak_on_na = vecmax(abs(i_on - i_on[at_mid]))*1e9
let leak_off_na = vecmax(abs(i_off - i_off[at_mid]))*1e9
print leak_on_na leak_off_na
let open_leak_na = leak_on_na
if leak_off_na > leak_on_na
  let open_leak_na = leak_off_na
end
print open_leak_na
.endc
.end
