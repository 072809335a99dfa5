simple LC tank, 0.7 nH with 3 ohm series loss and 362 fF
iin 0 tank dc 0 ac 1
ls tank loss 0.7n
rs loss 0 3
cs tank 0 362f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac lin 4001 8g 12g
let zmag = mag(v(tank))
wrdata $zmag_file zmag
.endc
.end
