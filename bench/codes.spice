* static code pins, bit k of each code, high at vdd
vbias0 bias_0 0 {vdd*(floor(bias_code/1)-2*floor(bias_code/2))}
vbias1 bias_1 0 {vdd*(floor(bias_code/2)-2*floor(bias_code/4))}
vbias2 bias_2 0 {vdd*(floor(bias_code/4)-2*floor(bias_code/8))}
vbias3 bias_3 0 {vdd*(floor(bias_code/8)-2*floor(bias_code/16))}
vmod0 mod_0 0 {vdd*(floor(mod_code/1)-2*floor(mod_code/2))}
vmod1 mod_1 0 {vdd*(floor(mod_code/2)-2*floor(mod_code/4))}
vmod2 mod_2 0 {vdd*(floor(mod_code/4)-2*floor(mod_code/8))}
vmod3 mod_3 0 {vdd*(floor(mod_code/8)-2*floor(mod_code/16))}
