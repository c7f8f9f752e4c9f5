# nfet_01v8 finger of 3 um fails the model check at ff

A converter inverter nfet drawn as W = 6 um in two fingers (3 um each, L = 0.15 um) stopped a direct ngspice run of the front_end deck at ff_1v98_85C. BSIM4 reported a negative mobility for that bin at 85 C. Every finger is now 1, 2, 4 or 5 um wide.
