blue_ladder disable and release
.include ../spice/blue_ladder.spice
.include harness.spice
.param bias_code=10 mod_code=10 symbol=3

* symbol held, 0 to 3 in Gray code (AB = 00, 01, 11, 10), 50 ohm legs
.param a_bit={floor(symbol/2)} b_bit={abs(floor(symbol/2) - symbol + 2*floor(symbol/2))}
vhigh input_high 0 {vdd}
va_p input_high sa_p {0.4*(1 - a_bit)}
va_n input_high sa_n {0.4*a_bit}
vb_p input_high sb_p {0.4*(1 - b_bit)}
vb_n input_high sb_n {0.4*b_bit}
rsa_p sa_p ina_p 50
rsa_n sa_n ina_n 50
rsb_p sb_p inb_p 50
rsb_n sb_n inb_n 50

.save i(vknee) i(vsupply)
.include terminals.spice

.control
set num_threads=1
option method=gear

* tighten reltol for the stress scan
* At the default, the kicks at each release and at the assertion read 10 to 190 mV off a run at
* 1e-4, on floating and kicked nodes of the drives and converters.
option reltol=1e-4

* pin and anode rail
* tx_disable falls at 0.2 us, before the anode rail rises at 2 us, so that the first release is
* the power-on hold's own. It rises at 12 us and falls again at 14 us, 10 ns edges.
let vdd_final = @vsupply[dc]
let vanode_final = @vanodesupply[dc]
alter @vanodesupply[pwl] = [ 0 0 2u 0 2.1u $&vanode_final ]
alter @vtxdisable[pwl] = [ 0 $&vdd_final 0.2u $&vdd_final 0.21u 0 12u 0 12.01u $&vdd_final 14u $&vdd_final 14.01u 0 ]

tran 1n 24u 0 5n

* lowest cascode-source target from 4 us on (the anode rail is up at 2.1 us and casc_ref feeds vtarget
* from it, in up to 1 us at ss), disabled at the start, through the assertion and after
* both releases; casc_ref has no disable input and must never fall to its zero-current state
let target_min = -1
meas tran target_min min xdut.vtarget from=4u to=24u
if target_min > 0
  echo "target_min_v = $&target_min"
else
  echo "disable: the target measure failed"
end

* terminal voltages for the stress scan
set filetype=binary
write disable.raw

* write the waveform for the post script and the datasheet
let ivcsel = i(vknee)
let vtx = v(tx_disable)
let ven = v(xdut.en)
let vcasc = v(xdut.vcasc)
let ivdd = -i(vsupply)
set wr_singlescale
set wr_vecnames
wrdata disable.txt ivcsel vtx ven vcasc ivdd
.endc
.end
