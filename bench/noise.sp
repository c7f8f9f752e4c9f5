blue_ladder output current noise at the static levels
.include ../spice/blue_ladder.spice
.include harness.spice
.param bias_code=10 mod_code=10

* static inputs through 50 ohm legs, set per level below
vhigh input_high 0 {vdd}
va_p input_high sa_p dc 0.4 ac 1
va_n input_high sa_n dc 0
vb_p input_high sb_p dc 0.4
vb_n input_high sb_n dc 0
rsa_p sa_p ina_p 50
rsa_n sa_n ina_n 50
rsb_p sb_p inb_p 50
rsb_n sb_n inb_n 50

* VCSEL current sensed as a voltage, 1 V per A
hsense nsense 0 vknee 1

.control
set num_threads=1
option itl1=2000 gminsteps=50

* level 0, AB = 00
op
noise v(nsense) va_p dec 20 1meg 2.5g
let irms0 = onoise_total*1e6
echo "irms_l0_ua = $&irms0"

* level 1, AB = 01
alter vb_p dc = 0
alter vb_n dc = 0.4
op
noise v(nsense) va_p dec 20 1meg 2.5g
let irms1 = onoise_total*1e6
echo "irms_l1_ua = $&irms1"

* level 2, AB = 11
alter va_p dc = 0
alter va_n dc = 0.4
op
noise v(nsense) va_p dec 20 1meg 2.5g
let irms2 = onoise_total*1e6
echo "irms_l2_ua = $&irms2"

* level 3, AB = 10
alter vb_p dc = 0.4
alter vb_n dc = 0
op
noise v(nsense) va_p dec 20 1meg 2.5g
let irms3 = onoise_total*1e6
echo "irms_l3_ua = $&irms3"
.endc
.end
