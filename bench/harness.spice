* supplies, codes, package and VCSEL around blue_ladder

* 1.8 V supply and the 100 uA reference, both drawn from vsupply
vsupply vdd 0 {vdd}
iref vdd iref 100u

* modulation return, measured apart
vreturn vssm 0 0

* code pins
.include codes.spice

* anode supply through its bond wire, 1 nH with Q 20 at 2.5 GHz
vanodesupply anode_supply 0 {vanode}
rwire_anode anode_supply anode_wire 0.785
lwire_anode anode_wire vanode 1n

* VCSEL: 1.5 V knee with no temperature coefficient, 61 ohm, 85 fF
* The junction leaks 1 nA in reverse, so that an unpowered driver leaves out floating, and its
* steep forward law adds 40 to 43 mV from 6 to 20 mA on top of the 1.47 V source.
vknee vanode junction 1.47
djunction junction series dvcsel
rseries series cathode 61
cjunction vanode series 85f
.model dvcsel d(is=1e-9 n=0.1 xti=0 eg=0.01)

* cathode bond wire and pad
lwire_cathode cathode cathode_wire 1n
rwire_cathode cathode_wire out 0.785
cpad out 0 150f

* transmitter enabled
vtxdisable tx_disable 0 0

* driver
xdut ina_p ina_n inb_p inb_n bias_0 bias_1 bias_2 bias_3 mod_0 mod_1 mod_2 mod_3
+ iref tx_disable out vanode vdd 0 vssm blue_ladder
