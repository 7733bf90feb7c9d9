resistor divider for the deck runner's tests
.include header.spice
.include cells.spice
.include values.spice
vsupply top 0 {supply}
rupper top middle {upper}
rlower middle 0 {lower}
.control
set num_threads=1
op
let half = v(middle)
let current = -i(vsupply)
echo divider $&half $&current
quit
.endc
.end
