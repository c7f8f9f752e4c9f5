blue_ladder slice turn-on and turn-off through the whole chain
.include ../spice/blue_ladder.spice
.include harness.spice
.param bias_code=10 mod_code=10

* levels 0 1 2 3 2 1 0, 1.6 ns each, so each edge toggles exactly one slice
* (X on, Y on, Z on, Z off, Y off, X off), 80 ps edges, 50 ohm legs
vhigh input_high 0 {vdd}
va_p input_high sa_p pwl(0 0.4 3.56n 0.4 3.64n 0 8.36n 0 8.44n 0.4)
va_n input_high sa_n pwl(0 0 3.56n 0 3.64n 0.4 8.36n 0.4 8.44n 0)
vb_p input_high sb_p pwl(0 0.4 1.96n 0.4 2.04n 0 5.16n 0 5.24n 0.4 6.76n 0.4 6.84n 0 9.96n 0 10.04n 0.4)
vb_n input_high sb_n pwl(0 0 1.96n 0 2.04n 0.4 5.16n 0.4 5.24n 0 6.76n 0 6.84n 0.4 9.96n 0.4 10.04n 0)
rsa_p sa_p ina_p 50
rsa_n sa_n ina_n 50
rsb_p sb_p inb_p 50
rsb_n sb_n inb_n 50

.save i(vknee) ina_p ina_n inb_p inb_n

* internal nodes of the three drive inverters, for the 1.8 V stress
.save xdut.xdrivex.xon xdut.xdrivex.nh1 xdut.xdrivex.drive_h xdut.xdrivex.nw2 xdut.xdrivex.drive_b xdut.xdrivex.nand_mid xdut.xdrivex.nor_mid xdut.xdrivex.drive_s xdut.xdrivex.sink xdut.xdrivex.onb_p
+ xdut.xdrivey.xon xdut.xdrivey.nh1 xdut.xdrivey.drive_h xdut.xdrivey.nw2 xdut.xdrivey.drive_b xdut.xdrivey.nand_mid xdut.xdrivey.nor_mid xdut.xdrivey.drive_s xdut.xdrivey.sink xdut.xdrivey.onb_p
+ xdut.xdrivez.xon xdut.xdrivez.nh1 xdut.xdrivez.drive_h xdut.xdrivez.nw2 xdut.xdrivez.drive_b xdut.xdrivez.nand_mid xdut.xdrivez.nor_mid xdut.xdrivez.drive_s xdut.xdrivez.sink xdut.xdrivez.onb_p

.control
set num_threads=1
option method=gear
tran 2p 11.6n 0 5p

* settled levels just before each edge
meas tran level0 avg i(vknee) from=1.6n to=1.9n
meas tran level1 avg i(vknee) from=3.2n to=3.5n
meas tran level2 avg i(vknee) from=4.8n to=5.1n
meas tran level3 avg i(vknee) from=6.4n to=6.7n
let mid01 = (level0 + level1)/2
let mid12 = (level1 + level2)/2
let mid23 = (level2 + level3)/2

* input crossings at the pins
meas tran tin_xon when v(inb_p)=v(inb_n) rise=1 from=1.5n to=2.5n
meas tran tin_yon when v(ina_p)=v(ina_n) rise=1 from=3.1n to=4.1n
meas tran tin_zon when v(inb_p)=v(inb_n) fall=1 from=4.7n to=5.7n
meas tran tin_zoff when v(inb_p)=v(inb_n) rise=1 from=6.3n to=7.3n
meas tran tin_yoff when v(ina_p)=v(ina_n) fall=1 from=7.9n to=8.9n
meas tran tin_xoff when v(inb_p)=v(inb_n) fall=1 from=9.5n to=10.5n

* VCSEL current crossing the mid level of each step
meas tran tout_xon when i(vknee)=$&mid01 rise=1 from=2n to=3.5n
meas tran tout_yon when i(vknee)=$&mid12 rise=1 from=3.6n to=5.1n
meas tran tout_zon when i(vknee)=$&mid23 rise=1 from=5.2n to=6.7n
meas tran tout_zoff when i(vknee)=$&mid23 fall=1 from=6.8n to=8.3n
meas tran tout_yoff when i(vknee)=$&mid12 fall=1 from=8.4n to=9.9n
meas tran tout_xoff when i(vknee)=$&mid01 fall=1 from=10n to=11.5n

let on = unitvec(3)
let off = unitvec(3)
let on[0] = 1e12*(tout_xon - tin_xon)
let on[1] = 1e12*(tout_yon - tin_yon)
let on[2] = 1e12*(tout_zon - tin_zon)
let off[0] = 1e12*(tout_xoff - tin_xoff)
let off[1] = 1e12*(tout_yoff - tin_yoff)
let off[2] = 1e12*(tout_zoff - tin_zoff)
let ton = vecmax(on)
let toff = vecmax(off)
let skew_on = vecmax(on) - vecmin(on)
let skew_off = vecmax(off) - vecmin(off)
let skew = skew_on
if skew_off > skew
  let skew = skew_off
end
let on_off = abs(ton - toff)
let ton_x = on[0]
let ton_y = on[1]
let ton_z = on[2]
let toff_x = off[0]
let toff_y = off[1]
let toff_z = off[2]
echo "ton_ps = $&ton"
echo "toff_ps = $&toff"
echo "skew_ps = $&skew"
echo "on_off_ps = $&on_off"
echo "ton_x_ps = $&ton_x"
echo "ton_y_ps = $&ton_y"
echo "ton_z_ps = $&ton_z"
echo "toff_x_ps = $&toff_x"
echo "toff_y_ps = $&toff_y"
echo "toff_z_ps = $&toff_z"

* highest voltage on a drive inverter's internal node over the run
let drive_max = 0
foreach node xdut.xdrivex.xon xdut.xdrivex.nh1 xdut.xdrivex.drive_h xdut.xdrivex.nw2 xdut.xdrivex.drive_b xdut.xdrivex.nand_mid xdut.xdrivex.nor_mid xdut.xdrivex.drive_s xdut.xdrivex.sink xdut.xdrivex.onb_p xdut.xdrivey.xon xdut.xdrivey.nh1 xdut.xdrivey.drive_h xdut.xdrivey.nw2 xdut.xdrivey.drive_b xdut.xdrivey.nand_mid xdut.xdrivey.nor_mid xdut.xdrivey.drive_s xdut.xdrivey.sink xdut.xdrivey.onb_p xdut.xdrivez.xon xdut.xdrivez.nh1 xdut.xdrivez.drive_h xdut.xdrivez.nw2 xdut.xdrivez.drive_b xdut.xdrivez.nand_mid xdut.xdrivez.nor_mid xdut.xdrivez.drive_s xdut.xdrivez.sink xdut.xdrivez.onb_p
  let level = vecmax(v($node))
  if level > drive_max
    let drive_max = level
  end
end
echo "drive_max_v = $&drive_max"
.endc
.end
