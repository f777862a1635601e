modelbench wrdata case, RC low-pass and resistive divider

* ======================================================================
* modelbench_wrdata.sp  wrdata files for the model bench reader tests
* ======================================================================

* low-pass with its pole at 1 MHz
vac   in   0    dc 0 ac 1
r1    in   out  1k
c1    out  0    159.154943091895p

* divider to 3/4 and 1/2
vdc   a    0    dc 0
r2    a    b    1k
r3    b    c    1k
r4    c    0    2k

.control
set num_threads=1
set numdgt=12

ac dec 2 1k 1g
let drop = v(in) - v(out)
wrdata modelbench_ac.txt v(out) drop

dc vdc -0.3 0.3 0.1
wrdata modelbench_static.txt v(b) v(c)
.endc

.end
