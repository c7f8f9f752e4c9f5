# Encoder lower pair leaves no tail headroom at ss

At ss_1v62_0C the front_end bench showed the mcml_gate tail 30 mV below Vdsat with a regular-threshold lower pair of W = 60 um and the shift at 0.63. The upper pair was too narrow as well, which pushed the lower pair into triode. The lower pair is now nfet_01v8_lvt at W = 100 um, the upper pair is W = 40 um, and the shift is 0.65 (1.04 V at ss, 1.25 V at ff). The static margin is now 93 mV at ss. The lower-pair crossing still dips it to 21 mV, and this is open.

The encoder is now a single-level gate with no lower pair and no level shift, so this case no longer applies. Its tail keeps 245 mV of margin at ss_1v62_0C.
