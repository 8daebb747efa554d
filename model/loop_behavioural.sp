CHRIL behavioural loop locking at N = 21 (1050 MHz from 50 MHz)

.include ../build/kit/tt.spice
.option num_threads=1
.option method=trap

.param fref=50meg ndiv=21 fout={ndiv*fref}
.param ip=40u
.param f0=710meg v0=0.4 kvco=0.59
.param vlock={v0 + ln(fout/f0)/kvco}
.param tdiv=50p

* the ring phase starts at 0.75 cycle, so the first fb edge is the first ring rise through
* both dividers, and the reference follows it 2 ns later
.param tfb={0.25/fout + 2*tdiv}
.param tref={tfb + 2n}

* reference
* ref and fb get 1 ps edges so that their vdd/2 crossings in the written waveforms
* mark the events seen by the phase detector within a picosecond
vref ref 0 pulse(0 {vdd} {tref - 0.5p} 1p 1p {0.5/fref - 1p} {1/fref})
aref [ref] [ref_d] clock_in

* phase detector
apull one high
aup one ref_d null pfd_reset up null pfd_flop
adn one fb_d null pfd_reset dn null pfd_flop
areset [up dn] pfd_reset reset_and
.model high d_pullup
.model pfd_flop d_dff(clk_delay=40p set_delay=40p reset_delay=40p rise_delay=10p fall_delay=10p)
.model reset_and d_and(rise_delay=150p fall_delay=50p)

* charge pump
aswitch [up dn] [up_a dn_a] pump_switch
.model pump_switch dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=20p t_fall=20p)
bpump 0 vctrl i = {ip}*(v(up_a) - v(dn_a))

* loop filter, 9.1 kOhm, C1 36 pF and C2 3.6 pF at tt
xr vctrl c1_top 0 sky130_fd_pr__res_high_po w=1.41 l=38.3
xc1_1 c1_top 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=29.7
xc1_2 c1_top 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=29.7
xc1_3 c1_top 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=29.7
xc1_4 c1_top 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=29.7
xc1_5 c1_top 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=29.7
xc1_6 c1_top 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=29.7
xc1_7 c1_top 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=29.7
xc1_8 c1_top 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=29.7
xc1_9 c1_top 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=29.7
xc1_10 c1_top 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=29.7
xc1_11 c1_top 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=29.7
xc1_12 c1_top 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=29.7
xc1_13 c1_top 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=29.7
xc1_14 c1_top 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=29.7
xc1_15 c1_top 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=29.7
xc1_16 c1_top 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=29.7
xc1_17 c1_top 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=29.7
xc1_18 c1_top 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=29.7
xc1_19 c1_top 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=29.7
xc1_20 c1_top 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=29.7
xc2_1 vctrl 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=29.7
xc2_2 vctrl 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=29.7

* ring
* phase is held in cycles on a 1 pF node, so its voltage grows to about 3000 V over the run
cphase phase 0 1p
bphase 0 phase i = 1p*{f0}*exp({kvco}*(v(vctrl) - {v0}))
bring ring 0 v = {vdd/2}*(1 + tanh(4*sin(2*pi*v(phase))))
aring [ring] [ring_d] clock_in
.model clock_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)

* dividers
adivide3 ring_d out3 divide3
adivide7 out3 fb_d divide7
.model divide3 d_fdiv(div_factor=3 high_cycles=1 rise_delay={tdiv} fall_delay={tdiv})
.model divide7 d_fdiv(div_factor=7 high_cycles=3 rise_delay={tdiv} fall_delay={tdiv})

afeedback [fb_d] [fb] feedback_out
.model feedback_out dac_bridge(out_low=0 out_high={vdd} t_rise=1p t_fall=1p)

.ic v(vctrl)={vlock} v(c1_top)={vlock} v(phase)=0.75
.csparam tref_first={tref}

.control
save vctrl ref fb
tran 10p 3u 0 19p uic

* edge times
let vth = 0.9
let tper = 20n
let n = length(time)
let t0 = time[0, n - 2]
let t1 = time[1, n - 1]
let ref0 = v(ref)[0, n - 2]
let ref1 = v(ref)[1, n - 1]
let fb0 = v(fb)[0, n - 2]
let fb1 = v(fb)[1, n - 1]
* adding 1 to equal neighbours keeps the crossing division finite away from edges
let ref_rise = (ref0 le vth) * (ref1 gt vth)
let fb_rise = (fb0 le vth) * (fb1 gt vth)
let ref_cross = t0 + (vth - ref0)*(t1 - t0)/(ref1 - ref0 + (ref1 eq ref0))
let fb_cross = t0 + (vth - fb0)*(t1 - t0)/(fb1 - fb0 + (fb1 eq fb0))

* error at every reference edge
let edges = floor(mean(ref_rise)*length(ref_rise) + 0.5)
let error = vector(edges)
let at = vector(edges)
let bad = 0
let k = 0
while k < edges
  let lo = tref_first + k*tper - tper/2
  let window = (t0 ge lo) * (t0 lt lo + tper)
  let tr = vecmax(ref_rise*window*ref_cross)
  let window = (t0 ge tr - tper/2) * (t0 lt tr + tper/2)
  let count = floor(mean(fb_rise*window)*length(window) + 0.5)
  if count ne 1
    let bad = bad + 1
  end
  let tf = vecmax(fb_rise*window*fb_cross)
  let error[k] = tf - tr
  let at[k] = tr
  let k = k + 1
end

* figures
let last = error[edges - 10, edges - 1]
let phase_error = vecmax(abs(last))
let static_error = mean(abs(last))
let k = edges - 1
while k ge 0
  if abs(error[k]) ge 100p
    break
  end
  let k = k - 1
end
if k ge edges - 1
  let settling = time[n - 1] - at[0]
else
  let settling = at[k + 1] - at[0]
end
let dt = t1 - t0
let vc0 = v(vctrl)[0, n - 2]
let vc1 = v(vctrl)[1, n - 1]
let window = t0 ge at[edges - 10]
let vctrl_settled = mean((vc0 + vc1)/2*dt*window)/mean(dt*window)
let initial_error = error[0]*1e12
let phase_error = phase_error*1e12
let static_error = static_error*1e12
let settling = settling*1e9
echo "model.vctrl_v = $&vctrl_settled"
echo "model.phase_error_ps = $&phase_error"
echo "model.static_phase_error_ps = $&static_error"
echo "model.initial_phase_error_ps = $&initial_error"
echo "model.settling_ns = $&settling"
echo "model.unpaired_edges = $&bad"

* digital events leave time steps of about 1e-19 s, which repeat in the file at the default precision
set wr_singlescale
set wr_vecnames
set numdgt=15
wrdata loop_behavioural.txt v(vctrl) v(ref) v(fb)
.endc

.end
