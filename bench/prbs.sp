blue_ladder PRBS7 eye at 2.5 Gbaud
.include ../spice/blue_ladder.spice
.include harness.spice
.include stimulus/prbs7.spice
.param bias_code=10 mod_code=10

* PRBS7 on A, the same sequence 64 symbols later on B, 50 ohm legs
vhigh input_high 0 {vdd}
xsource ina_p ina_n inb_p inb_n input_high prbs7_source

.save i(vknee) i(vsupply) i(vanodesupply)
.include terminals.spice

.control
set num_threads=1
option method=gear
tran 2p 60n 0 5p

* stack stress on the 1.8 V drains under the cascodes
meas tran csx_max max xdut.cs_x from=2n to=60n
meas tran csy_max max xdut.cs_y from=2n to=60n
meas tran csz_max max xdut.cs_z from=2n to=60n
let vstack = csx_max
if csy_max > vstack
  let vstack = csy_max
end
if csz_max > vstack
  let vstack = csz_max
end
echo "vstack_max_v = $&vstack"

* terminal voltages for the stress scan
set filetype=binary
write prbs.raw

* waveform for the eye measurement
let ivcsel = i(vknee)
let ivdd = -i(vsupply)
let ivanode = -i(vanodesupply)
set wr_singlescale
set wr_vecnames
wrdata prbs.txt ivcsel ivdd ivanode
.endc
.end
