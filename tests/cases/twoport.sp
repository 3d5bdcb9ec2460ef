unequal two-port with forward transconductance
.param first=1 second=2

va a 0 dc 0 ac 1 portnum {first} z0 50
vb b 0 dc 0 ac 1 portnum {second} z0 50
ra a 0 100
rab a b 50
cab a b 1.5p
rb b 0 200
gab b 0 a 0 10m

.control
set num_threads=1
set filetype=ascii

* as drawn, then with the ports swapped
sp lin 3 1e9 3e9
alterparam first=2
alterparam second=1
reset
sp lin 3 1e9 3e9

setplot sp1
write twoport.raw s_1_1 s_1_2 s_2_1 s_2_2
set appendwrite
setplot sp2
write twoport.raw s_1_1 s_1_2 s_2_1 s_2_2
.endc
.end
