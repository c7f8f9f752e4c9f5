# bias_dac step error from the bias reference width

With the global gain fixed, the bias_dac bench at tt_1v80_27C still read the steps 3 to 6% high at a bias error of only -1.3%. A step is the on-slice current less the off-slice current, so an error in the off-slice bias is multiplied by about 1.7 in the step at codes 1010. The reference devices were widened against the narrow-width loss of their single fingers (bias reference 7.63 um, modulation reference 7.65 um, bias-split copy 22.65 um), which brings every step to within 1% at tt.
