modelbench named-column case, resistive divider

* ======================================================================
* modelbench_named.sp  wrdata file with named columns for the reader tests
* ======================================================================

* divider to 3/4 and 1/2 of the swept source
vdc   a    0    dc 0
r2    a    b    1k
r3    b    c    1k
r4    c    0    2k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12

dc vdc -0.3 0.3 0.1
let vin_v = v(a)
let upper_v = v(b)
let lower_v = v(c)
setscale vin_v
wrdata modelbench_named.txt upper_v lower_v
.endc

.end
