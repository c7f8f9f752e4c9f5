# vcasc follower generator found in its zero state

After the source follower was added to the cascode gate generator, the operating point at ss_1v62_0C settled with vcasc at 0.88 V and the replica carrying 10 uA, and every DAC leg collapsed to vdd. The replica cascode's gate was on the follower output, which the 0.28 mA sink pulls a full Vgs below the lightly fed chain, so the loop had a stable low state. The replica cascode gate was moved to the chain node va, which the start-up resistor lifts to a diode voltage, and the generator now starts at every corner.
