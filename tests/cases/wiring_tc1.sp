* wiring temperature coefficient: a 10 ohm path with the tc1 of 1 ohm of Metal2 and 9 ohm of Via2, at 125 C
* (written for tests/test_wiring.py; the ratio printed is R at 125 C over 10 ohm)
.temp 125
i1 0 a dc 1m
rwire a 0 10 tc1=3.5e-04
.control
op
let ratio = v(a) / 10m
print ratio
.endc
.end
