line bench: q, |Z0| and slow-wave factor of the Q 5 ladder at 5.2 GHz

* Drive each copy with 1 A so that its node voltage is its input impedance
iopen 0 aopen dc 0 ac 1
xopen aopen bopen line_q5
ishort 0 ashort dc 0 ac 1
xshort ashort 0 line_q5

.save v(aopen) v(ashort)

.control
set num_threads=1
ac lin 1 5.2e9 5.2e9

* Keep length equal to the one in the header of line_q5.
let length = 4.427663e-3
let omega = 2 * 3.141592653589793 * 5.2e9
let zopen = v(aopen)
let zshort = v(ashort)

* Take gamma l from the principal branch, valid while beta l stays below pi/2
let ratio = sqrt(zshort / zopen)
let turn = 0.5 * ln((1 + ratio) / (1 - ratio))
let q = real(imag(turn) / (2 * real(turn)))
let z0_ohm = mag(sqrt(zopen * zshort))
let swf = real(imag(turn) / length * 299792458 / omega)
print q
print z0_ohm
print swf
.endc

.end
