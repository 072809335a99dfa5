series-connected windings, two 0.175 nH with 1.5 ohm each, k = 0.9, and 362 fF
iin 0 tank dc 0 ac 1
l1 tank loss1 0.175n
r1 loss1 mid 1.5
l2 mid loss2 0.175n
r2 loss2 0 1.5
cs tank 0 362f

* aiding, current enters each winding at its dotted first node
k12 l1 l2 0.9

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac lin 4001 8g 12g
let zmag = mag(v(tank))
wrdata $zmag_file zmag
.endc
.end
