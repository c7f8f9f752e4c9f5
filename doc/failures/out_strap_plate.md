# Metal plate over the cascodes loads out

The first drawing of out_core ran out as a metal 3 plate over the three cascodes, so that every drain stripe could drop straight onto it. The extraction (`signoff extract signoff/out_core.toml out_core`) gave 308 fF of wiring on out, twice the 0.15 pF that the schematic had allowed, because the plate also lay over each cascode's source stripes and coupled out to cs_x, cs_y and cs_z.

The cascodes now take their drains out at the top and their sources at the bottom, each stripe strapped in metal 2 only over its own half, and out leaves as a 29.7 um strap of metal 3 and metal 4 at the top edge. The extraction gives 184 fF on out, of which 53 fF is to vcasc and 41 fF to each cs. Each cs carries about 400 fF of wiring, 165 fF of it to vss from the bias row's tracks over its source stripes.
