front_end: input buffers, encoder gates and converters at 2.5 Gbaud
.include ../spice/blue_ladder.spice

.param vdrv_level={vdd < 1.7 ? 0.83 : vdd > 1.9 ? 0.71 : 0.78}

* supplies, the chain alone on vdd so that i18_ma is its own
vdd vdd 0 {vdd}
vdd_bias vdd_bias 0 {vdd}
vdrv vdrv 0 {vdrv_level}
vcasc vcasc 0 1.45
vgbias vg_bias 0 0.83
vout out 0 0.8

* vbn from one diode-connected unit
ibias vdd_bias vbn 50u
xmbias vbn vbn 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* levels 0 0 0 0, then a de Bruijn sequence of the four levels twice, then 0
* level 0 1 2 3 is AB 00 01 11 10, so every ordered pair of levels occurs
vbita bita 0 pwl(0p 0 2400p 0 2480p 1 2800p 1 2880p 0 3200p 0 3280p 1 3600p 1 3680p 0 4400p 0 4480p 1 4800p 1 4880p 0 5200p 0 5280p 1 7200p 1 7280p 0 8800p 0 8880p 1 9200p 1 9280p 0 9600p 0 9680p 1 10000p 1 10080p 0 10800p 0 10880p 1 11200p 1 11280p 0 11600p 0 11680p 1 13600p 1 13680p 0)
vbitb bitb 0 pwl(0p 0 1600p 0 1680p 1 2000p 1 2080p 0 2400p 0 2480p 1 2800p 1 2880p 0 3600p 0 3680p 1 5200p 1 5280p 0 5600p 0 5680p 1 6400p 1 6480p 0 8000p 0 8080p 1 8400p 1 8480p 0 8800p 0 8880p 1 9200p 1 9280p 0 10000p 0 10080p 1 11600p 1 11680p 0 12000p 0 12080p 1 12800p 1 12880p 0)

* MCML legs from 50 ohm sources
bsap sap 0 v = {vdd} - 0.4 + 0.4*v(bita)
bsan san 0 v = {vdd} - 0.4*v(bita)
bsbp sbp 0 v = {vdd} - 0.4 + 0.4*v(bitb)
bsbn sbn 0 v = {vdd} - 0.4*v(bitb)
rsap sap ina_p 50
rsan san ina_n 50
rsbp sbp inb_p 50
rsbn sbn inb_n 50

* buffers, encoder and converters as in the top level
xfe ina_p ina_n inb_p inb_n onb_x onb_y onb_z vbn vdd 0 vdd 0 input_chain
cwonbx onb_x 0 10f
cwonby onb_y 0 10f
cwonbz onb_z 0 10f

* drive inverter of each slice as load, on a fixed vdrv, into out_core with its followers off
xdrvx onb_x vdrv g_x vbn vdd 0 drive_inv
xdrvy onb_y vdrv g_y vbn vdd 0 drive_inv
xdrvz onb_z vdrv g_z vbn vdd 0 drive_inv
xcore g_x g_y g_z vdrv vdrv vdrv 0 vrep vg_bias vcasc vbn out vdd 0 0 cs_x cs_y cs_z out_core

.save v(vdd) v(ina_p) v(ina_n) v(inb_p) v(inb_n) v(xfe.a_p) v(xfe.b_p) v(xfe.x_p) v(xfe.x_n) v(xfe.y_p) v(xfe.y_n) v(xfe.z_p) v(xfe.z_n)
.save v(xfe.on_x) v(onb_x) v(xfe.on_y) v(onb_y) v(xfe.on_z) v(onb_z) v(g_x) v(g_y) v(g_z) i(vdd)
.save v(xfe.xconvx.o) v(xfe.xconvy.o) v(xfe.xconvz.o)
.save @m.xfe.xbufa.xm3.msky130_fd_pr__nfet_01v8[vds] @m.xfe.xbufa.xm3.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xfe.xbufb.xm3.msky130_fd_pr__nfet_01v8[vds] @m.xfe.xbufb.xm3.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xfe.xgatex.xm4.msky130_fd_pr__nfet_01v8[vds] @m.xfe.xgatex.xm4.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xfe.xgatey.xm4.msky130_fd_pr__nfet_01v8[vds] @m.xfe.xgatey.xm4.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xfe.xgatez.xm4.msky130_fd_pr__nfet_01v8[vds] @m.xfe.xgatez.xm4.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xfe.xconvx.xm3.msky130_fd_pr__nfet_01v8[vds] @m.xfe.xconvx.xm3.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xfe.xconvy.xm3.msky130_fd_pr__nfet_01v8[vds] @m.xfe.xconvy.xm3.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xfe.xconvz.xm3.msky130_fd_pr__nfet_01v8[vds] @m.xfe.xconvz.xm3.msky130_fd_pr__nfet_01v8[vdsat]

.control
set num_threads=1
* run past 14 ns so that the window of the last edge at 13.6 ns fits in the run
tran 2p 14.2n

* tail margins over the run, Vds and Vdsat as the BSIM4 model reports them
let tail_min = 1
let m_bufa = @m.xfe.xbufa.xm3.msky130_fd_pr__nfet_01v8[vds] - @m.xfe.xbufa.xm3.msky130_fd_pr__nfet_01v8[vdsat]
let m_bufb = @m.xfe.xbufb.xm3.msky130_fd_pr__nfet_01v8[vds] - @m.xfe.xbufb.xm3.msky130_fd_pr__nfet_01v8[vdsat]
let m_gx = @m.xfe.xgatex.xm4.msky130_fd_pr__nfet_01v8[vds] - @m.xfe.xgatex.xm4.msky130_fd_pr__nfet_01v8[vdsat]
let m_gy = @m.xfe.xgatey.xm4.msky130_fd_pr__nfet_01v8[vds] - @m.xfe.xgatey.xm4.msky130_fd_pr__nfet_01v8[vdsat]
let m_gz = @m.xfe.xgatez.xm4.msky130_fd_pr__nfet_01v8[vds] - @m.xfe.xgatez.xm4.msky130_fd_pr__nfet_01v8[vdsat]
let m_cx = @m.xfe.xconvx.xm3.msky130_fd_pr__nfet_01v8[vds] - @m.xfe.xconvx.xm3.msky130_fd_pr__nfet_01v8[vdsat]
let m_cy = @m.xfe.xconvy.xm3.msky130_fd_pr__nfet_01v8[vds] - @m.xfe.xconvy.xm3.msky130_fd_pr__nfet_01v8[vdsat]
let m_cz = @m.xfe.xconvz.xm3.msky130_fd_pr__nfet_01v8[vds] - @m.xfe.xconvz.xm3.msky130_fd_pr__nfet_01v8[vdsat]
foreach tail m_bufa m_bufb m_gx m_gy m_gz m_cx m_cy m_cz
  meas tran mtail min $tail from=0.2n to=14n
  if mtail < tail_min
    let tail_min = mtail
  end
  echo "tail_$tail = $&mtail"
end
let tm = 1000*tail_min
echo "tail_margin_mv = $&tm"

* settled converter output levels: all bits low at 1.5 ns, all high at 7.15 ns
let conv_low = 0
let conv_high = 2
let amp_x = v(xfe.xconvx.o)
let amp_y = v(xfe.xconvy.o)
let amp_z = v(xfe.xconvz.o)
foreach g x y z
  meas tran lowv find amp_$g at=1.5n
  meas tran highv find amp_$g at=7.15n
  if lowv > conv_low
    let conv_low = lowv
  end
  if highv < conv_high
    let conv_high = highv
  end
end
echo "conv_low_v = $&conv_low"
meas tran vdd_level find v(vdd) at=1.5n
let conv_low_ratio = conv_low/vdd_level
echo "conv_low_ratio = $&conv_low_ratio"
echo "conv_high_v = $&conv_high"

* current from vdd
meas tran ivdd avg i(vdd) from=0.2n to=14n
let i18 = -1000*ivdd
echo "i18_ma = $&i18"

* symbol bits, one a symbol of 400 ps, edges start at k*400 ps
compose bits_a values 0 0 0 0 0 0 1 0 1 0 0 1 0 1 1 1 1 1 0 0 0 0 1 0 1 0 0 1 0 1 1 1 1 1 0
compose bits_b values 0 0 0 0 1 0 1 0 0 1 1 1 1 0 1 1 0 0 0 0 1 0 1 0 0 1 1 1 1 0 1 1 0 0 0
let bits_x = bits_a + bits_b - bits_a*bits_b
let bits_y = bits_a
let bits_z = bits_a*(1 - bits_b)
let nsym = length(bits_a)
meas tran vsupply find v(vdd) at=1n
let vhalf = vsupply/2
let vdiff_a = v(ina_p) - v(ina_n)
let vdiff_b = v(inb_p) - v(inb_n)

* delays from the input crossing to on at vdd/2, and on against onb
* Output crossings are searched 100 to 500 ps after the symbol edge, so a legal edge of
* the neighbouring symbols cannot be taken for a glitch while delays stay in that window.
let ton_max = 0
let toff_max = 0
let ton_min = 1
let toff_min = 1
let pair_max = 0
let glitch_max = 0
let missed = 0
let ton_mean_max = 0
let ton_mean_min = 1
let toff_mean_max = 0
let toff_mean_min = 1
foreach g x y z
  let bits = bits_$g
  let on_sum = 0
  let off_sum = 0
  let on_count = 0
  let off_count = 0
  let k = 1
  while k < nsym
    let t_edge = k*400p
    let t_from = t_edge + 100p
    let t_to = t_edge + 500p
    let now = bits[k]
    let before = bits[k-1]
    let a_now = bits_a[k]
    let a_before = bits_a[k-1]
    if now <> before
      let t_in = -1
      let t_out = -1
      let t_outb = -1
      if a_now <> a_before
        meas tran t_in when vdiff_a=0 cross=1 from=$&t_edge to=$&t_from
      else
        meas tran t_in when vdiff_b=0 cross=1 from=$&t_edge to=$&t_from
      end
      meas tran t_out when v(xfe.on_$g)=$&vhalf cross=1 from=$&t_from to=$&t_to
      meas tran t_outb when v(onb_$g)=$&vhalf cross=1 from=$&t_from to=$&t_to
      if t_in < 0 | t_out < 0 | t_outb < 0
        let missed = missed + 1
      else
        let delay = t_out - t_in
        let pair = abs(t_out - t_outb)
        if pair > pair_max
          let pair_max = pair
        end
        if now > 0.5
          let on_sum = on_sum + delay
          let on_count = on_count + 1
          if delay > ton_max
            let ton_max = delay
          end
          if delay < ton_min
            let ton_min = delay
          end
        else
          let off_sum = off_sum + delay
          let off_count = off_count + 1
          if delay > toff_max
            let toff_max = delay
          end
          if delay < toff_min
            let toff_min = delay
          end
        end
      end
    else
      meas tran v_low min v(xfe.on_$g) from=$&t_from to=$&t_to
      meas tran v_high max v(xfe.on_$g) from=$&t_from to=$&t_to
      if (now > 0.5 & v_low < vhalf) | (now < 0.5 & v_high > vhalf)
        meas tran t_g1 when v(xfe.on_$g)=$&vhalf cross=1 from=$&t_from to=$&t_to
        let t_back = t_g1 + 1p
        let t_end = t_edge + 900p
        meas tran t_g2 when v(xfe.on_$g)=$&vhalf cross=1 from=$&t_back to=$&t_end
        let width = t_g2 - t_g1
        if width > glitch_max
          let glitch_max = width
        end
      end
    end
    let k = k + 1
  end
  * report a gate with no measured edge as 1 us late so that it cannot pass
  let on_mean = 1e-6
  let off_mean = 1e-6
  if on_count > 0
    let on_mean = on_sum/on_count
  end
  if off_count > 0
    let off_mean = off_sum/off_count
  end
  let on_mean_ps = 1e12*on_mean
  let off_mean_ps = 1e12*off_mean
  echo "ton_mean_$g = $&on_mean_ps"
  echo "toff_mean_$g = $&off_mean_ps"
  if on_mean > ton_mean_max
    let ton_mean_max = on_mean
  end
  if on_mean < ton_mean_min
    let ton_mean_min = on_mean
  end
  if off_mean > toff_mean_max
    let toff_mean_max = off_mean
  end
  if off_mean < toff_mean_min
    let toff_mean_min = off_mean
  end
end

* figures
let ton_ps = 1e12*ton_max
let toff_ps = 1e12*toff_max
let on_off_ps = abs(ton_ps - toff_ps)
let skew_on = ton_mean_max - ton_mean_min
let skew_off = toff_mean_max - toff_mean_min
let skew_ps = 1e12*skew_on
if skew_off > skew_on
  let skew_ps = 1e12*skew_off
end
let spread_on = ton_max - ton_min
let spread_off = toff_max - toff_min
let spread_ps = 1e12*spread_on
if spread_off > spread_on
  let spread_ps = 1e12*spread_off
end
let on_onb_ps = 1e12*pair_max
let glitch_ps = 1e12*glitch_max
echo "missed_edges = $&missed"
echo "ton_ps = $&ton_ps"
echo "toff_ps = $&toff_ps"
echo "on_off_ps = $&on_off_ps"
echo "skew_ps = $&skew_ps"
echo "delay_spread_ps = $&spread_ps"
echo "on_onb_ps = $&on_onb_ps"
echo "glitch_ps = $&glitch_ps"
.endc
.end
