# CHRIL

CHRIL is a 600 to 1050 MHz integer-N clock IP in SKY130 for 1.8 V ±5% and −40 to 125 °C. A 50 MHz reference is compared with the feedback clock in a tri-state NAND phase-frequency detector, whose pulses steer a current-steering charge pump into a second-order passive filter. The filter voltage (vctrl) sets the current of a three-stage current-starved ring with a thermometer-coded band bank. The ring is divided by 3 in a relaxation injection-locked divider: its capacitor, a scaled replica of the ring's band bank, ramps on mirrors of the ring's starving current, so that it runs free a little under a third of the ring over band, vctrl and corner, and a short pulse from each rising input edge kicks the capacitor toward the threshold that it is heading for, so that its lock does not depend on the ring's duty cycle. A TSPC counter then divides by 4 to 7, giving N = 12, 15, 18 and 21 (600, 750, 900 and 1050 MHz). The ring also drives a CMOS output buffer into 0.5 pF.

A bandgap in the bias block makes vref. The filter's forcing ladder hangs from a buffered copy of vref, so calibration forces exactly 0.6 and 1.1 V at every supply, and the pump's unit current is a fraction of vref across a replica of the filter resistor, so Ip·R holds over corner and supply. The ring's offset current mixes the bias's PTAT current with a CTAT current made in the ring, which holds its temperature drift within 10%. Each open band unit's bottom plate is tied to its stage, so the ring runs at one speed for a given band and vctrl, whatever standby or the last band change left behind. The controller (`rtl/chril_control.sv`) calibrates the band and pump code of every ratio from fb counts at the two forced voltages, hops between ratios, parks the loop in standby and watches lock and drift.

```
 ref 50 MHz ──► PFD ──up/dn──► pump ──► vctrl ──► V-to-I + ring + band bank ──┬──► buffer ──► clk_out (0.5 pF)
                 ▲              ▲ code   │ R, C1, C2       │ bias_p/bias_n     │
                 │ fb           │        │ force 0.6/1.1 V ▼                   │ ring_out
                 └── TSPC ÷M ◄──┼── relaxation ÷3 ◄──────── (replica bank) ◄──┘
                       ▲ m_sel  │        ▲ hold
 window comparator ──vc_low/vc_high──► controller ──► band, code, m_sel, hold, enables, c1_connect, force_lo/hi
```

The datasheet (`doc/datasheet.rst`) gives the ports, registers, operating modes, every row at tt, ss and ff with its source and run, area and power by block, the jitter estimate and the comparison with a standard-cell divide-by-3.

## Results

The divide-by-3 and the ring are drawn (`layout/chril_divide3.py`, `layout/chril_ring.py`), and every bench and table that holds either simulates its extracted netlist (Magic, capacitance only, through `signoff`), outside signoff too (`make extract`). The other blocks are schematics (kit transistors with junction areas, kit resistors and capacitors, estimated wire loads). Extracted marks a figure from a run with the drawn ring and divider. Model figures come from the behavioural loop in ngspice, fitted by the same bench to block simulations at the same corner, with the extracted ring and divider among them. The corners are tt (27 °C, 1.8 V), ss (125 °C, 1.71 V, high R and C) and ff (−40 °C, 1.89 V, low R and C).

The divide-by-3 runs free and is locked by a short kick from each rising input edge (design notes, Divider that stood still without its input). Its threshold inverter has a low-Vt pfet, its kick's share of the moving plates grows from 0.47 in band 3 to 0.57 in band 0 (design notes, Lower crossing held by the keeper at ss, −40 °C, and the notes after it), and its kick's polarity is latched from the keeper inverter's output (design notes, Divide-by-two at ff in band 3 at 1.1 V), which at ff, 125 °C, 1.71 V turns 44 to 61 ps after the state that drives the ramps and leaves band 3 at 0.875 V dividing the ring's own output by two there (design notes, Divide-by-two at ff, 125 °C, 1.71 V in band 3 at 0.875 V). The table gives the rows from one run of `.ci/run` on a fresh clone of commit eda049d, with an empty HOME, on this 8-core machine, started at 17:42 UTC with no other simulation running; the next such run, of commit 926c6a7, printed the same figures. The rows marked outside CI give the `signoff sim` runs of `make divider-crossings` and `make divider-free-run` on commit 5e600f8, whose circuits eda049d keeps (it changed comments and documents only); those runs went side by side with each other and with a loop run, so their minutes are not recorded. At ff the transistor loop's last twenty errors still moved 0.12 ps a cycle after its 90-cycle record, so it gave no figure there.

| Row | Limit | tt | ss | ff | Source | Bench |
|---|---|---|---|---|---|---|
| range_low, slowest band at 0.4 V | ≤ 600 MHz | 307.6 | 230.6 | 439.7 | extracted | ring |
| range_high, fastest band at 1.35 V | ≥ 1050 MHz | 1606.7 | 1222.2 | 2183.6 | extracted | ring |
| band_overlap | ≥ 40% | 58.8 | 49.2 | 65.3 | extracted | ring |
| ring_temperature_drift, −40 to 125 °C | ≤ 10% | 12.4 (missed) | 14.2 (missed) | 8.7 | extracted | ring |
| ring_span_drawn | ≥ 5% | 46.3 | 15.2 | 24.6 | extracted | ring_drawn |
| divider_lock, least margin | ≥ 5% | 10 | 5 | 5 | extracted | divider |
| divider_lock_mismatch, 5 samples | ≥ 5% | 5 (10, 10, 5, 5, 10) |  |  | extracted | divider |
| divider_lock_ss_cold, ss at −40 °C, 1.71 and 1.89 V | ≥ 5% |  | 5 (5 at 1.71 V, 5 at 1.89 V) |  | extracted, outside CI (`make divider-crossings`), signoff sim of 5e600f8 | divider |
| divider_lock_ss_hot_high, ss at 125 °C, 1.89 V | ≥ 5% |  | 10 |  | extracted, outside CI (`make divider-crossings`), signoff sim of 5e600f8 | divider |
| divider_lock_ff_hot, ff at 125 °C, 1.71 and 1.89 V | ≥ 5% |  |  | 10 (15 at 1.71 V, 10 at 1.89 V) | extracted, outside CI (`make divider-crossings`), signoff sim of 5e600f8 | divider |
| divider_lock_ff_cold_low, ff at −40 °C, 1.71 V | ≥ 5% |  |  | 5 | extracted, outside CI (`make divider-crossings`), signoff sim of 5e600f8 | divider |
| divider_lock_drawn | ≥ 5% | 15 | 13.75 | 15 | extracted | divide3 |
| divider_ring_drive, points that slip | 0 | 0 | 0 | 0 | extracted | divide3_ring |
| divider_ring_drive_ss_cold, ss at −40 °C, 1.71 and 1.89 V | 0 |  | 0 (0 at 1.71 V, 0 at 1.89 V) |  | extracted, outside CI (`make divider-crossings`), signoff sims of 5e600f8 (1.71 V) and of 926c6a7's circuits (1.89 V) | divide3_ring |
| divider_ring_drive_ss_hot_high, ss at 125 °C, 1.89 V | 0 |  | 0 |  | extracted, outside CI (`make divider-crossings`), signoff sim of 926c6a7's circuits | divide3_ring |
| divider_free_run, greatest difference of the free-running rate from a third of the ring | ≤ 20% | 15.2 | 15.7 | 17.6 | extracted, outside CI (`make divider-free-run`), signoff sim of 5e600f8 | divide3_free |
| divider_ring_drive_ff_hot, ff at 125 °C, 1.71 and 1.89 V | 0 |  |  | 2 (missed: 2 at 1.71 V, band 3 at 0.875 and 1.35 V; 0 at 1.89 V) | extracted, outside CI (`make divider-crossings`), signoff sims of 5e600f8 (1.89 V) and of 926c6a7's circuits (1.71 V) | divide3_ring |
| divider_ring_drive_ff_cold_low, ff at −40 °C, 1.71 V | 0 |  |  | 0 | extracted, outside CI (`make divider-crossings`), signoff sim of 926c6a7's circuits | divide3_ring |
| temperature_ends_low, lowest locked vctrl | ≥ 0.4 V | 0.618 | 0.563 | 0.593 | extracted | tempends |
| temperature_ends_high, highest locked vctrl | ≤ 1.35 V | 1.037 | 1.130 | 0.987 | extracted | tempends |
| reference_spur | ≤ −32 dBc | −91.2 | −88.0 | −100.3 | extracted | pump |
| reference_spur_mismatch, 10 samples | ≤ −32 dBc | −87.8 (−97.5 to −87.8) |  |  | extracted | pump |
| power at 1050 MHz into 0.5 pF | ≤ 14 mW | 6.91 | 5.94 | no figure (loop not at rest) | extracted | loop |
| lock_typical, lock_corners, last ten cycles | ≤ 100 ps | 12.8 | 2.8 | missed: not at rest after 90 cycles | extracted | loop |
| model_agreement, settling difference | ≤ 20% | 0.0 | 7.1 | not measured (loop not at rest) | model and extracted | loop |
| bias_startup | ≥ 5 µA | 10.16 | 10.62 | 10.35 | schematic | bias |
| window_low | 0.41 to 0.50 V | 0.4570 | 0.4556 | 0.4561 | schematic | window |
| window_high | 1.25 to 1.34 V | 1.2965 | 1.2937 | 1.2904 | schematic | window |
| bandwidth_low, least of four ratios | ≥ 1.5 MHz | 2.33 | 2.43 | 2.07 | model, sampled loop | model |
| bandwidth_high, greatest of four ratios | ≤ 4.5 MHz | 2.95 | 2.52 | 2.57 | model, sampled loop | model |
| phase_margin, least of four ratios | ≥ 50° | 53.7 | 53.1 | 51.1 | model, sampled loop | model |
| standby_relock, parked at 125 °C | ≤ 2 µs | 1.18 | 1.16 | 0.78 | model, droop from extracted | relock |
| frequency_hop (stretch) | ≤ 5 µs | 2.60 | 3.20 | 2.82 | model | model |
| static_phase_error (stretch), at rest | ≤ 50 ps | 12.5 | 2.6 | not measured (loop not at rest) | extracted | loop |
| logic_bench, failed checks | 0 | 0 |  |  | model | logic |
| logic_reset, unknown outputs | 0 | 0 |  |  | RTL | reset |
| temperature_ramp, −40 to 125 °C in 20 µs in lock | ≤ 1000 ps | 386 | 362 | 148 | model, extracted ring and divider | ramp |
| jitter at ss, 10 kHz to 25 MHz (estimate) | ≤ 15 ps |  | 11.12 |  | estimate from .noise and the ring's ISF, extracted ring and divider | noise |
| logic_setup_slack, worst of the flow's slow and fast corners | ≥ 0 ns | 1.209 |  |  | routed layout | flow |
| logic_hold_slack, worst of the flow's slow and fast corners | ≥ 0 ns | 0.156 |  |  | routed layout | flow |
| logic_route_violations | 0 | 0 |  |  | routed layout | flow |

The three flow rows stand in the tt column because the flow times its own Liberty corners (Controller, below). In the run of commit eda049d `signoff/chril_ring.toml` and `signoff/chril_divide3.toml` gave SIGNOFF PASS and `signoff/chril.toml` SIGNOFF OPEN. In `signoff/chril.toml` ring_temperature_drift is missed and lock_corners and model_agreement have no figure at ff, all three listed in `signoff/pending`. `signoff/chril_divide3.toml` met divider_lock_drawn (15% at tt and ff, the top of the divide3 bench's search, and 13.75% at ss) and divider_ring_drive at every corner. In the signoff sims of commit 5e600f8 outside CI divider_free_run read 15.2, 15.7 and 17.6% and the ring-drive rows held every point at ss at −40 °C (1.71 and 1.89 V) and at 125 °C, 1.89 V, and at ff at −40 °C, 1.71 V and at 125 °C, 1.89 V, but at ff, 125 °C, 1.71 V two points slip (band 3 at 0.875 V divides by two for about nine out3 periods after release, and at 1.35 V out3 makes no edge), listed in `signoff/pending`. The power row binds at tt only, and the ss and ff figures are printed for reference. The rows whose names end in a crossing run the divider bench, or the divide3_ring bench, at a crossing of supply and temperature that the three corners leave out. The divider bench reads its margins on a grid of 15, 10 and 5% (then halved below 5%), so a 10 means at least 10 and under 15%, while the divide3 bench bisects its two points further and stops at 15%. The divider bench drives the divide-by-3 from a clean 50% clock (the tanh of a sine with a 50 ps edge's mid-swing slope) through an inverter and a copy of the ring's output driver, with the divider biased by the running ring and released after the ring has settled, and counts a probe as locked when, over its last five out3 periods, each out3 edge's place among the inject edges, less three input periods for each out3 period before it, stays within 0.15 input periods, so a slip, or a rate held more than 1% off a third of the input, fails, and out3 periods that alternate about three with a held phase do not; the divide3_ring bench drives and biases it from the drawn ring's own ring_out, with the counter and the buffer into 0.5 pF as its loads, and counts the ring periods in each of at least ten out3 periods after release, in every band at vctrl 0.4, 0.875, 1.1, 1.225 and 1.35 V. The ramp bench ramps 165 °C in 20 µs (8.25 °C/µs) at N = 21 and N = 12, and its figure is the larger of the two.

The loop bench picks the band and the pump code by the controller's rules from the pump's ladder counts (band 2 and 3 and code 3 and 4 at tt and ss in the CI run of commit eda049d), and presets vctrl and the reference phase from two short records of the ring at a forced vctrl, read from 20 ns after the dividers' release, with a second pair centred on the lock when the first misses it. The model's fit and first run go on beside the transistor run, which records a fixed count of reference cycles after its first reference edge, 105 at tt, 140 at ss and 90 at ff (2.17, 2.87 and 1.87 µs), with the longest at any other corner. The bench requires the last ten errors to lie within 100 ps and within 10 ps of each other, and the last twenty to move less than 0.1 ps a cycle (tail_drift_ps_per_cycle), and reads the static error and the last-ten-cycle error from those cycles, so both are read at rest. In the CI run of commit eda049d the error came to rest after 100 and 124 cycles at tt and ss, with the last twenty errors moving 0.082 and 0.070 ps a cycle; at ff they still moved 0.12 ps a cycle after 90 cycles (0.17 in the runs of commits cbf4cc3, 627d76a and 4b8f7b1, before the divider's kick polarity came from trigger_fb), so the bench gave no figure there. The model is then rerun from the transistor loop's first error, its vctrl at the first reference edge and its lock vctrl, with its dynamics from the block fits at the corner alone, its ring's local slope near lock from the warm records and the other blocks' load on vctrl from the load deck. Settling into 100 ps took 0.74 µs on the transistors and in the model at tt, and 0.56 and 0.60 µs at ss. The static error read at rest is 12.5 and 2.6 ps at tt and ss.

The bandwidth and phase-margin rows are taken on the loop sampled at the 50 MHz reference (the impulse-invariant charge-pump loop in `model/linear.py`), with the ring's fitted vctrl pole, the two dividers' fitted latencies, and C2 with the other blocks' load on vctrl (0.30 to 0.33 pF). In the CI run of commit 5644f0d the least margin is 51.1° at ff and N = 15, where the continuous-time loop without these lags gives 52.6°, and the model bench prints both for every ratio. The sampling itself costs about 0.5°, far less than half a reference period of delay, because each charge packet lands on C2 at once (design notes, Sampling at the reference). At ff the divide-by-3 latency is read modulo a ring period (34 ps), and with one ring period more the margin there is about 0.2° lower (design review Y2).

### Other figures

The figures in this table come from the CI run of commit 0aed47e, before the ring was drawn and the divide-by-3 redesigned, and have not been remade since, except the divide-by-3's power and latency, which come from the CI run of commit eda049d.

| Figure | tt | ss | ff | Source | Run |
|---|---|---|---|---|---|
| Band chosen and preset vctrl at 1050 MHz | band 2, 0.883 V | band 3, 0.976 V | band 1, 0.755 V | extracted | loop bench in the CI run |
| Pump code preset by the trim | 3 | 6 | 1 | extracted | loop bench in the CI run |
| Settling from the preset phase step to 100 ps, transistors and matched model | 0.62, 0.64 µs (1.98 ns step) | 0.70, 0.78 µs (2.39 ns) | 0.64, 0.66 µs (1.79 ns) | extracted, model | loop bench in the CI run |
| Other blocks' load on vctrl at 0.875 V, and C2's MIM | 0.314, 3.301 pF | 0.330, 3.706 pF | 0.302, 2.919 pF | schematic, extracted divider | model bench in the CI run |
| Forced points of the ladder | 0.601, 1.102 V | 0.600, 1.098 V | 0.599, 1.098 V | schematic | `make filter CORNER=…` |
| Forcing source resistance, low and high point | 2183, 936 Ω | 2650, 1238 Ω | 1811, 628 Ω | schematic | `make filter CORNER=…` |
| Ip·R (pump reference across the replica) | 73.1 mV | 72.6 mV | 73.5 mV | schematic | bias bench, run outside CI |
| vref and its change from −40 to 125 °C | 1.203 V, 0.48% | 1.199 V, 0.45% | 1.198 V, 0.52% | schematic | bias bench, run outside CI |
| Detector reset pulses at the lock code and vctrl, up and dn | 204, 218 ps | 264, 288 ps | 179, 164 ps | schematic | pump bench in the CI run |
| Pump up/down mismatch read, 0.4 to 1.35 V | 0.66% | 0.61% | 1.08% | schematic | pump bench in the CI run |
| C1 and vctrl-side droop over 100 µs at 125 °C | −0.40, −22.1 mV | −0.25, −19.8 mV | −0.58, −25.1 mV | schematic | relock bench in the CI run |
| clk_out return after a standby exit (buffer_enable count) | 1.90 µs | 1.90 µs | 1.90 µs | model | relock bench in the CI run |
| Divide-by-3 power, and latency from hold release to out3 | 2.60 mW at 973 MHz (band 1 at 1.35 V, the nearest point to 1050 MHz), 1.53 ns | 2.09 mW at 1050 MHz, 2.03 ns | 3.05 mW at 1050 MHz, 1.59 ns | extracted | divider bench in the CI run of eda049d |
| Ring spans and adjacent steps | 2.11 to 2.43, 1.25 to 1.27 | 1.97 to 2.27, 1.28 to 1.31 | 2.07 to 2.46, 1.21 to 1.25 | extracted | ring bench in the CI run |
| Worst local d(ln f)/dvctrl over the 0.6 to 1.1 V secant | 0.28 | 0.29 | 0.30 | extracted | ring bench in the CI run of b07883f, on the ring before its units were tied, whose grid the bench no longer runs |

A 20-sample fixed-seed mismatch run of the window comparator with its vref, run once at tt outside CI (`signoff sim signoff/chril.toml window --samples 20`), gave vc_high from 1.285 to 1.313 V (σ 7.1 mV) and vc_low from 0.447 to 0.466 V (σ 5.3 mV), with a vref σ of 5.3 mV.

### Noise budget

Random jitter is an estimate, because ngspice has no periodic noise analysis and its devices are silent in transient. The noise bench (`chril/noise.py`, decks `benches/noise_*.sp`) finds the band, the lock vctrl and the pump code at 1050 MHz by the controller's own rules from ring runs at the corner, as the pump bench does. One transient of the ring with its divide-by-3, counter and buffer loads, at 200 steps a cycle, carries 24 kicks of 1 fC into stage_1, one every nine cycles and each 1/24 of a cycle later than the one before, and the edge shift against a kick-free record with the same breakpoints gives the impulse sensitivity at 24 phases. .noise with the three stage nodes and the starving gates held at 16 points of the kick-free cycle gives each stage_1 device's current noise, whose white part is weighted by the ISF's mean square and whose flicker is weighted by the square of its own ISF-weighted mean, for three alike stages. The starving bias (V-to-I, the starving mirror, the CTAT and PTAT offset parts and the bias block) is read by .noise referred to vctrl, with each starving gate weighted for half of the tuning, and turns into frequency noise through Kvco. The pump's current noise is taken with both switches on for the detector's reset pulse and off for the rest of the cycle, and the filter resistor's noise from 4kTR. The dividers are given the ring's own white jitter rate over their measured latency, which is a rough bound. Every source is shaped by the loop's transfer function at the corner (Ip at the trimmed code, Kvco at the lock point, R, C1 and C2 from the blocks deck with the other blocks' load on vctrl from the load deck, the ring's vctrl pole and the dividers' latencies), on the loop sampled at the reference below 25 MHz as the model bench takes it, and L(f) is integrated from 10 kHz to 25 MHz, σ = √(2∫L df)/(2π f0).

The figures below come from the noise bench at ss in the fresh-clone CI run of commit 5644f0d, with the extracted ring and divide-by-3 (6.5 minutes). The bench groups the ring's devices by the channel chains that they form on the handed netlist, so the extraction's numbered devices fall in the same groups as the schematic's.

| Source | Jitter at ss (ps rms, estimate) | Of which flicker |
|---|---|---|
| Starving copies in the three stages, mostly flicker | 7.09 | 5.07 |
| Starving reference (XMrefn, XMrefc, XMrefp) | 4.99 | 3.66 |
| V-to-I (XMvi, XRvi and its mirror) | 4.75 | 1.58 |
| Rest of the ring stages | 3.06 | 1.33 |
| Bias block and PTAT offset, after the 250 kHz filter | 2.35 | 0.74 |
| Detector and pump | 2.21 | 0.10 |
| CTAT offset part, unfiltered | 1.59 | 0.24 |
| Filter resistor | 1.42 | 0 |
| Dividers | 0.31 | 0 |
| Root sum of squares | 11.05 | 6.63 |

The white parts add to 8.84 ps and the flicker parts to 6.63 ps. The locked point was band 3 and pump code 4 (ring at 1051.4 MHz, Kvco 589 MHz/V, Ip 32.3 µA, loop bandwidth 2.36 MHz and phase margin 53.8° on the sampled loop, ring pole 3.47 ns), with Γrms 0.25 and Γdc −0.074 for q_max 8.4 fC read from the node's step at each kick. With the offset filter shorted, the bias block and PTAT part would give 8.28 ps in place of 2.35 ps. The estimate totals −89.2 dBc/Hz at 1 MHz. The reference's sixteen-fold gate area took its share from 9.65 to 4.99 ps, and the stage copies, which kept their sizes, now lead, so the 7.5 ps that the change aimed at is not met (`signoff/pending`, jitter_aim). `doc/phase_noise.png` has not been remade from this run and shows the estimate of commit 0aed47e by its earlier groups.

### Plots

`doc/ring_tuning.png` shows the four bands at tt, ss and ff from the committed tuning tables (extracted ring runs, `make tables`, whose headers name the extraction). `doc/lock_transient.png` shows vctrl and the ref-to-fb error of the transistor loop at tt and ss with the extracted divide-by-3, and `doc/cold_start.png` the model's band, pump code and vctrl at tt from reset through calibration, lock at N = 12 and the hops to N = 15, 18 and 21. Both come from the loop bench's tt and ss runs and the model bench's tt run in the CI run of commit eda049d, and `doc/phase_noise.png`, the noise budget's estimate by source at ss, from the noise bench in the same run. `RUN=build/signoff/chril make plots` remakes all four from a sign-off run, and `make plots` alone from `signoff sim signoff/chril.toml loop --corner tt --out build/loop_tt` (and ss, `model` at tt and `noise` at ss).

### Crossings

Each block's shortest bench was run once outside CI at the crossings of the specification's ranges: ss at −40 °C and 1.71 V (ss_cold), ff at 125 °C and 1.71 V (ff_hot), and tt with passives high and low. `make crossings` runs them through `signoff sim` on `crossings/chril_crossings.toml` and `crossings/chril_divide3_crossings.toml`, which add these corners to the two sign-off configurations, and prints one table; these runs are not part of CI. The divide-by-3's rows at the crossings of 1.71 and 1.89 V with −40 and 125 °C (divider bench, and divide3_ring bench at ss and ff) are rows of `crossings/chril_divider_lock_crossings.toml` and `crossings/chril_ring_drive_crossings.toml`, which include the sign-off configurations; `make divider-crossings` runs them through `signoff sim`, with the sign-off corners' own divider_lock and divider_ring_drive beside them, and prints each row's verdict. They are not part of CI (design notes, CI past its two hours). Their figures in Results come from the two `signoff sim` runs of `make divider-crossings` on commit 5e600f8, run side by side outside CI, on the present circuit, and those of the ring-drive rows at ss, 1.89 V and ff, 1.71 V, which the file gained after that run, from `signoff sim signoff/chril_divide3.toml divide3_ring` with those corners and supplies on the same circuits (commit 926c6a7); `make divider-crossings` has not yet been run as a whole on the present file. The figures below come from one `make crossings` run on commit e25399d's netlists (the ring with tied band units and the final drawing of the divide-by-3), three runs side by side, except the model and loop cells at tt with passives low, which come from `signoff sim crossings/chril_crossings.toml` of the loop and model benches at that corner on the netlists and model of commit 0aed47e (the loop with a 160-cycle record), run outside CI. The other loop and model cells are therefore those of pump code 4 in the loop and of the continuous-time margin.

| Block (bench) | ss_cold | ff_hot | tt, passives high | tt, passives low | Source |
|---|---|---|---|---|---|
| bias (bias), least current | 7.03 µA | 15.39 µA | 8.55 µA | 12.67 µA | schematic |
| window (window), trips low and high | 0.455, 1.289 V | 0.465, 1.292 V | 0.457, 1.296 V | 0.457, 1.297 V | schematic |
| filter (filter deck), forced points | 0.598, 1.097 V | 0.600, 1.099 V | 0.601, 1.102 V | 0.602, 1.103 V | schematic |
| counter (counter deck), ratios 4 to 7 at 350 and 600 MHz | exact | exact | exact | exact | schematic |
| buffer (buffer deck), duty into 0.5 pF | 49.5% | 49.8% | 50.2% | 50.2% | schematic |
| detector and pump (pump), spur | −109.5 dBc | −84.3 dBc | −97.8 dBc | −96.8 dBc | extracted |
| detector and pump, up/down mismatch read (3% target) | 0.57% | 3.54% (missed) | 0.71% | 0.60% | extracted |
| ring (ring), range low and high | 235.9, 1141.4 MHz | 487.7, 1805.8 MHz | 259.6, 1486.3 MHz | 453.2, 1669.1 MHz | extracted |
| ring (ring), overlap and drift | 57.1%, 8.1% | 62.4%, 7.3% | 59.3%, 6.0% | 64.9%, 6.8% | extracted |
| ring (tempends), lowest and highest locked vctrl | 0.627, 1.065 V | 0.519, 0.920 V | 0.680, 0.986 V | 0.576, 0.811 V | extracted |
| model (model), bandwidth least and greatest, phase margin | 1.99, 3.05 MHz, 55.2° | 2.81, 4.13 MHz, 56.0° | 2.14, 3.00 MHz, 55.0° | 2.47, 2.67 MHz, 53.5° (sampled loop) | model |
| loop (loop), last-ten-cycle error and power | 13.8 ps, 4.64 mW | 15.8 ps, 5.32 mW | 4.9 ps, 4.90 mW | 27.7 ps, 5.21 mW (code 2) | extracted |
| loop, model_agreement | 15.9% | 0.0% | 6.2% | 11.1% | model and extracted |
| divide-by-3 (divide3), least lock margin, kicked divider before it was retimed | 7.5% | 10% | 5% | 6.25% | extracted |

model_agreement at tt with passives low read 22.2% in the e25399d run, with pump code 4 in the transistor loop where the trim picks code 2 there. With the trimmed code it read 14.8%, and with the model's ring slope taken from the warm records (3.9% steeper there than the cubic fit) and the other blocks' load on vctrl it reads 11.1% (transistors 0.54 µs, model 0.60 µs; design notes, Tuning fit's slope at the lock point). One case stays open and is listed in `signoff/pending`: the pump's up/down mismatch read at ff_hot is 3.54% against the 3% design target, because the bench's DC read rails the dummy node and the idle output switch leaks up to 1.6 µA into vctrl; the node currents of the same read give 1.39% (design notes, Mismatch read with the dummy railed). The crossings that were open before (tempends at ff_hot and the model at tt with passives high) are met in this run.

### Bench minutes in CI

Each figure is the wall time of one run, from its run folder's first file to the last write of its command log, in the fresh-clone run of `.ci/run` on commit eda049d on this machine (8 cores, empty HOME, no other simulation running). Every ngspice run has one thread (signoff's own `.spiceinit` sets it, and every deck sets it too); the flow takes two cores, the loop bench runs its model beside its transistor run, and the divide3_ring bench runs its points as two ngspice runs side by side. The transient decks of the loop, divider, divide3_ring, ring and tempends benches and of the ring, temperature, droop and warm fits take KLU as their linear solver (design notes, CI past its two hours). Every configuration starts at once: up to eight runs of `signoff/chril.toml` side by side, `signoff/chril_ring.toml` beside them, and `signoff/chril_divide3.toml` at a lower priority (nice 5). The whole run took 43.3 minutes and passed, within the 45 minutes that CI is planned for and the two hours after which the project's CI stops a run: make all and make test took 0.5, `signoff/chril_ring.toml` ended after 4.5, `signoff/chril_divide3.toml` after 31.0, and `signoff/chril.toml` after 43.3, its spec stage taking 35.5 and its three faults 7.3. The runs of commits cbf4cc3, 627d76a and 4b8f7b1, with the same configurations, the divider before its kick polarity came from trigger_fb, and no other simulation running, took 52.6, 74.5 and 92.3 minutes, so one run within 45 minutes does not show that CI holds it (listed in `signoff/pending` as ci_minutes). The next fresh-clone run, of commit 926c6a7 (documents and plots changed), started at 18:38 UTC with no other simulation running, printed every figure of the run of eda049d unchanged and took 53.6 minutes: `signoff/chril_ring.toml` ended after 7.6, `signoff/chril_divide3.toml` after 39.7, and `signoff/chril.toml` after 53.6, its spec stage taking 45.6 and its faults 7.3. The run after it, of commit 74c500b (documents, `signoff/pending` and a comment changed), started at 19:59 UTC the same way, printed the same figures again and took 55.0 minutes (`signoff/chril_ring.toml` 5.7, `signoff/chril_divide3.toml` 40.1, `signoff/chril.toml` 55.0 with its spec stage 46.2 and faults 8.2). The project's CI of commit 7c42077, with these circuits, passed in 48.9 minutes. A fresh-clone run of commit 738fd41, with the keeper inverter at 4/2 (since withdrawn), started at 16:57 UTC with no other simulation running, took 100.9 minutes (`signoff/chril_ring.toml` 13.8, `signoff/chril_divide3.toml` 61.8, `signoff/chril.toml` 100.9 with its faults 15.4). The fresh-clone run of commit 491a73d, with the circuits of 7c42077 again, started at 18:42 UTC with no other simulation running, passed in 101.0 minutes (`signoff/chril_ring.toml` 14.0, `signoff/chril_divide3.toml` 63.4, `signoff/chril.toml` 101.0 with its spec stage 85.0 and faults 14.8) and printed lock_typical 12.8 ps, power at tt 6.91 mW, divider_lock 10, 5 and 5%, its mismatch samples 10, 10, 5, 5 and 10%, divider_ring_drive 0, 0 and 0 and divider_lock_drawn 15, 13.75 and 15%, as in the table above (the other figures were not compared), with the ff loop again short of rest at 0.12 ps a cycle. The divider's and divide3_ring's crossing runs (`make divider-crossings`) and divide3_free (`make divider-free-run`) are not part of CI. Wall times here have differed by up to 2.5 times between a loaded and a quiet machine.

| Bench | tt | ss | ff | Mismatch samples |
|---|---|---|---|---|
| loop (ring records, then 105, 140 and 90 reference cycles on transistors, model beside) | 27.3 | 32.7 | 27.7 | |
| divider | 8.8 | 9.0 | 12.3 | 8.3 to 13.8 each, 5 samples |
| flow (no corners, two cores) | 11.4 | | | |
| ramp | 7.7 | 5.8 | 7.2 | |
| model | 3.8 | 3.6 | 4.9 | |
| relock (droop, fit and model exit, at 125 °C) | 4.5 | 4.4 | 4.9 | |
| noise (ss only) | | 6.0 | | |
| ring | 3.1 | 1.8 | 2.7 | |
| tempends | 2.9 | 2.7 | 3.4 | |
| pump | 1.6 | 1.6 | 2.2 | 1.4 to 1.6 each, 10 samples |
| logic | 0.5 | | | |
| window | 0.1 | 0.1 | 0.1 | |
| bias | 0.2 | 0.3 | 0.2 | |
| reset | 0.0 | | | |
| divide3 (`signoff/chril_divide3.toml`, lower priority) | 10.0 | 13.4 | 13.0 | |
| divide3_ring (`signoff/chril_divide3.toml`, lower priority) | 26.1 | 24.4 | 30.3 | |
| ring_drawn (`signoff/chril_ring.toml`) | 2.1 | 1.9 | 3.9 | |


### Planted faults

Each `[[fault]]` entry applies a patch from `tests/faults/` to a copy of the project with `patch -p1` and must fail its row there. logic_bench catches the logic fault `logic_trim_reversed` (5 failed checks in the run below) and LVS the layout fault `layout_stacked_plates_shorted` (see Drawn divide-by-3). The two circuit faults are these.

| Fault | Slip | Row | Patched, tt / ss / ff | Unpatched, tt / ss / ff |
|---|---|---|---|---|
| `pump_code_port_reversed` | the pump's `.subckt` line lists the code port lsb first, so bit 0 switches the four-unit source and sink and bit 2 the one-unit pair | bandwidth_high (model, sampled loop) | 4.46 / 3.88 / 7.26 MHz, missed at ff | 2.93 / 2.50 / 3.15 MHz |
| `window_low_tap_one_unit_down` | the low comparator's reference gate is on ladder_6, one ladder unit below tap_low | window_low (schematic) | 0.391 / 0.391 / 0.390 V, missed at every corner | 0.457 / 0.456 / 0.456 V |

The trim picks its codes from the ring alone, so the pump slip leaves them as they are: 2, 1, 2 and 3 for N = 12, 15, 18 and 21 at tt, 3, 3, 2 and 6 at ss, and 1 at every ratio at ff. At ff code 1 then gives five pump units in place of two (44.9 in place of 18.2 µA at 0.875 V). The slip also takes bandwidth_low under its limit at ss (1.49 MHz) and the phase margin under its limit at ss and ff (48.8 and 47.7°), which the entry does not judge. A swap of code1 and code2 alone in the same line was also run at the three corners on an earlier commit, with the continuous-time loop, and met every model row (4.44 MHz greatest, at tt), because it leaves codes 0, 1, 6 and 7 alone, which ss at N = 21 and every ratio at ff use.

In the fresh-clone CI run of commit eda049d the faults stage caught all three of `signoff/chril.toml`'s faults in 7.3 minutes, and that of `signoff/chril_divide3.toml` its layout fault (verdict lines read, not figures); in the run of commit ba6e4a2 it caught the three in 17.1 minutes; in the run of commit 5644f0d it caught the three in 9.5 minutes. In the CI run of commit 0aed47e it caught them in 5.1 minutes: logic_trim_reversed with 5 failed checks, pump_code_port_reversed with bandwidth_high at 7.26 MHz at ff (3.88 to 7.26 MHz over the corners) and window_low_tap_one_unit_down with window_low at 0.390 to 0.391 V at every corner. Every patched and unpatched figure in the table comes from that earlier run.

## Drawn divide-by-3

`layout/chril_divide3.py` draws every device of `ip/chril_divide3.spice` with klayout.db, reading the sizes and nets from the schematic. Two transistor rows share their rails, each with a channel of met2 tracks on its far side reached by narrow met1 stubs, and nets used in both rows cross on short met3 risers beside their devices. The pmos and nmos halves of each gate stand side by side in small groups. The threshold inverter's pfet is low Vt, in a strip of its own with the low-Vt implant drawn 0.18 µm around its gate. The charge mirror is three fingers of 8 µm with a dummy at each end, and the two discharge mirrors are interdigitated ABBA as four fingers of 4.8 µm with dummies. The twelve MIM capacitors of Cd stand in one line of columns beyond the upper channel (each band unit with its step and kick parts stacked over it, the fixed step and kick parts together, and the fixed ground part at the right end), their top plates joined on met4 to cd and each bottom plate taken to its own track on met3, the ground part's to the vss rail. One substrate ground (vss) is used, and the n-wells are tied to vdd.

| Figure | Value | Run |
|---|---|---|
| Area (LVS) | 6125.0 µm² | `signoff run signoff/chril_divide3.toml` in the CI run of eda049d |
| Extracted wiring capacitance | 526.2 fF, 57.6 fF of it on cd | the extraction of the same commit (`make extract`), its capacitors summed |
| DRC (KLayout deck and Magic) | no violation | the CI run of eda049d |
| LVS | 132 devices and 10 ports match | the CI run of eda049d |

`doc/divide3_layout.png` shows the drawing (`python3 doc/plot_layout.py` after `make layout`). The planted layout fault (`tests/faults/layout_stacked_plates_shorted.patch`) draws the plate strip of every capacitor of a column at the lowest one's offset, which shorts the unit, step and kick plates of each band and the fixed step and kick plates, and LVS catches it.

### Standard-cell divide-by-3 for comparison

The standard-cell alternative is two sky130_fd_sc_hd__dfxtp_1 and one sky130_fd_sc_hd__nor2_1 (`compare/chril_divide3_cells.spice`), where d1 = NOR(q1, out3) and d2 = q1, so the flops step through 00, 10 and 01 and the unused state 11 falls into that cycle. `layout/chril_divide3_cells.py` places the three cells from the kit's cell GDS in one row between two tap cells, and joins them with met1 tracks above the vdd rail and met2 drops to the pins. The drawing measures 97.4 µm², passes DRC and LVS (`signoff run compare/chril_divide3_cells.toml --only drc,lvs`), and its extraction holds 29.3 fF of wiring, 11.4 fF of it on the four nets between the cells. It is drawn for this comparison only and is not part of the IP.

`make divider-compare` (not run by CI) draws both dividers, extracts both with `signoff extract`, and runs `python3 -m chril.compare3 --schematic-cells ss ff tt`, two ngspice runs side by side. Both dividers are driven from a pulse source with 50 ps edges through a kit-transistor inverter and a copy of the ring's output driver on their own supply, with 15 fF of wire, and both drive the counter's clock input at N = 21 with 10 fF of wire (`benches/compare3_cells.sp`, `benches/compare3_relaxation.sp`). An input frequency counts as divided by 3 when each of the last ten output periods holds three input edges and lasts three input periods within 10%, and the ten together last 30 input periods within 0.5%. The record runs 6 ns, then five output periods for pull-in, then the ten that are judged. The comparison bounds each period, where the lock-edge search bounds the output's phase, because the counter's input load changes with its state and moves the flops' output edges by up to 20 ps.

The flops are run at 0.5, 0.75, 1, 1.25, 1.5, 2, 2.5, 3, 4 and 5 GHz. The relaxation divider is biased by the ring's schematic at band 3 and vctrl 1.35 V, as the divider bench sets it for its upper lock edge, and run at 0, 5, 10, 15, 20, 30 and 45% above the ring's frequency there. The highest input below the first failure is then bisected to 20 MHz or finer. Power is the divider's own supply over the ten judged output periods at a 1050 MHz input. The relaxation divider runs there at the band that the controller's rule picks from the ring's ladder frequencies, and at the vctrl where the ring, with its loop loads, runs within 0.2% of 1050 MHz. The drive power is that of the source's inverters, which charge the divider's input.

The table gives one run of `make divider-compare` on commit 3eb1571 (run folder `build/compare3/`, 10.2 minutes of wall time). Every figure is from the extracted netlists, except the rows marked schematic, which run the kit cells' own netlists with no wiring.

| Corner | Divider | Source | Highest input divided by 3 (first failure) | Power at 1050 MHz | Input drive power | Bias at 1050 MHz | Run minutes |
|---|---|---|---|---|---|---|---|
| ss | standard cells | extracted | 1016 MHz (1031) | 0.159 mW, divides by 4 | 0.137 mW | | 1.2 |
| ss | standard cells | schematic | 1484 MHz (1500) | 0.102 mW | 0.124 mW | | 1.3 |
| ss | relaxation | extracted | 1363 MHz (1377), ring 1160 MHz | 1.116 mW | 0.132 mW | band 3, 0.978 V | 2.8 |
| ff | standard cells | extracted | 2094 MHz (2109) | 0.227 mW | 0.160 mW | | 1.5 |
| ff | standard cells | schematic | 2375 MHz (2391) | 0.129 mW | 0.143 mW | | 1.6 |
| ff | relaxation | extracted | 2466 MHz (2479), ring 2180 MHz | 1.561 mW | 0.155 mW | band 1, 0.751 V | 3.4 |
| tt | standard cells | extracted | 1469 MHz (1484) | 0.204 mW | 0.149 mW | | 1.2 |
| tt | standard cells | schematic | 1938 MHz (1953) | 0.115 mW | 0.133 mW | | 1.4 |
| tt | relaxation | extracted | 1777 MHz (1797), ring 1580 MHz | 1.344 mW | 0.143 mW | band 2, 0.883 V | 3.0 |

Once wired, the standard-cell divider divides only up to 1016 MHz at ss, below the 1050 MHz top of the range, and at 1050 MHz it divides by 4 there. Its loop from q1 through the nor to the first flop's input must settle within one input period, and the extracted wiring and the cells' own parasitics take about a third of its speed at ss (1484 MHz without them). The relaxation divider, at the top of the ring's range, divides up to 17.5, 12.5 and 13.1% above the ring at ss, tt and ff, and at ss it reaches 1363 MHz. The standard cells draw 14 to 15% of the relaxation divider's power at 1050 MHz and take 1/40 of its area, and the two load their driver about equally. These relaxation-divider figures are those of the kicked divider before it was retimed on rising input edges, and `make divider-compare` has not been run on the retimed one. The comparison covers the upper edge only, since the flops divide down to DC while the relaxation divider's lower lock edge is judged by the divider and divide3 benches.

## Drawn ring

`layout/chril_ring.py` draws the ring in one klayout.db script that reads every size and net from `ip/chril_ring.spice` (plot in `doc/ring_layout.png`). The three stages stand side by side as columns that share their starving strips, with links of 1.5 to 4 µm between each stage's drains and the next stage's gate, and each stage's three band units in a group beside it, each unit's switch and tie next to its own plate. The starving reference, the CTAT diodes, the V-to-I, the control inverters, the output driver and the start-up kick stand in a bias row apart from the stages, and the filter capacitors at its left end. `signoff run signoff/chril_ring.toml --only drc,lvs,pex` on commit 06c23bf passed DRC in both decks and LVS, with an area of 10866 µm² and each stage node carrying 6.0, 6.0 and 6.2 fF of wiring (the extraction's C lines). The schematic has no estimated wire loads any more.

`signoff/chril_ring.toml` signs the ring off alone with its row ring_span_drawn, from the ring_drawn bench, which runs the extraction biased by the bias block and loaded by the extracted divide-by-3 as in the loop. It reads band 0 at 0.45 V and band 3 at 1.30 V, each stage's pull-down and pull-up over the reference chains with the stage nodes held (vctrl 0.40 to 1.35 V), and the poles of bias_p and bias_n by an AC run from vctrl at 0.4, 0.875 and 1.35 V. The bias block has no drawing planned, so the configuration lists only the drawn ring and divider, and the bench takes the bias block's schematic from `ip/`. The ring deck reads six periods from the first rising edge after 22 ns, once the drawn ring's period has settled behind its starving reference's gates. The ring_drawn bench in the fresh-clone CI run of commit cfa667d gave:

| Corner | band 0 at 0.45 V | band 3 at 1.30 V | ring_span_drawn | copy down | copy up | bias_p pole | bias_n pole |
|---|---|---|---|---|---|---|---|
| tt | 321.8 MHz | 1585.6 MHz | 46.4% | 2.04 to 2.33 | 1.80 to 2.27 | 56.1 to 98.8 MHz | 119.4 to 145.4 MHz |
| ss | 245.8 MHz | 1209.9 MHz | 15.2% | 2.02 to 2.40 | 1.78 to 2.25 | 37.9 to 76.5 MHz | 61.5 to 110.0 MHz |
| ff | 452.7 MHz | 2147.9 MHz | 24.6% | 2.02 to 2.29 | 1.82 to 2.29 | 92.6 to 136.8 MHz | 154.3 to 413.8 MHz |

The drawn copy ratio is 2. The poles are under the design review's 100 MHz budget and stand in `signoff/pending` (bias_poles). The tuning tables in `model/tables/` and the controller's trim table were made from this extraction by `make tables` on the netlists of commit bd0909b. `doc/ring_tuning.png` has not been remade from them. The divide-by-3 is centred on the drawn ring, with divider_lock_drawn at 12.5, 12.5 and 13.75% at tt, ss and ff in the CI run of commit 5644f0d. The crossings have not been run on the drawn ring, and the ring's temperature drift (14.1% at ss) is missed; both stand in `signoff/pending`.

## Controller

`rtl/chril_control.sv` is one synthesisable SystemVerilog top clocked by ref. It passes `verilator --lint-only -Wall`, and `make rtl` synthesises it with Yosys onto sky130_fd_sc_hd cells: 2114 cells, 396 of them flip-flops, 20,526 µm² with the typical library. Note that `ref` is a SystemVerilog keyword, so the port is the escaped name `\ref`.

`flow/run.sh` (`make flow`) takes the controller through the kit's stock OpenROAD flow (OpenROAD-flow-scripts, platform sky130hd) with `flow/config.mk` and the constraints in `flow/chril_control.sdc`, in a run folder under `build/flow`. ref is clocked at 50 MHz and fb at 200 MHz, the highest rate that calibration reaches at ff, and every delay carries a 5% derate. Paths between the two clocks, and from rst_n, vc_low and vc_high, are bounded to 5 ns with no hold check, because each enters the snapshot handshake or a two-flop synchroniser. The flow repairs and times a slow corner (ss, 100 °C, 1.60 V) and a fast corner (ff, −40 °C, 1.95 V) together, and the flow bench reads each corner's worst slack on the extracted routed block. The table gives the flow bench's figures in the fresh-clone CI run of commit ba6e4a2, whose trim table was generated from the tuning tables remade on the present divider (core area from the flow's global placement log in that run). Power is OpenSTA's vectorless estimate with its default input activity, and counts fb at 200 MHz, four times its rate in lock.

| Figure | Slow corner | Fast corner |
|---|---|---|
| Worst setup slack | 1.209 ns | 3.899 ns |
| Worst hold slack | 0.343 ns | 0.156 ns |
| Power, vectorless estimate | 2.94 mW | 4.28 mW |
| Logic cells, tap and fill cells left out | 2979 | |
| Their area | 27,489 µm² | |
| Core area at 40% utilisation | 63,311 µm² | |
| Violations left by the detailed router | 0 | |

| Port | Direction | Meaning |
|---|---|---|
| ref, rst_n | in | reference clock, asynchronous reset (release only once vdd is in range) |
| fb | in | feedback divider output, counted in its own domain |
| reg_select[1:0], reg_write, reg_wdata[7:0], reg_rdata[7:0] | in/out | register access in the ref domain |
| vc_low, vc_high | in | window comparator, synchronised |
| band[2:0], code[2:0], m_sel[1:0] | out | thermometer band, pump code, M − 4 |
| pump_enable, ring_enable, buffer_enable, pfd_reset, hold, c1_connect, force_lo, force_hi | out | loop, standby and calibration switches |

| reg_select | Register | Bits |
|---|---|---|
| 0 | control | 0 standby, 1 recalibrate (reads 1 while waiting), 3:2 ratio, 4 manual |
| 1 | band | 1:0 band of the selected ratio, written only in manual |
| 2 | pump | 2:0 code of the selected ratio, written only in manual |
| 3 | status | 0 ready, 1 locked, 2 lost_lock (write 1 to clear), 3 calibration_failed, 4 drift, 5 vc_low, 6 vc_high |

The controller waits 500 reference cycles (10 µs) after reset before its first count. Calibration forces each band to 0.6 and 1.1 V with the pump off and the detector in reset, counts fb over 256 reference cycles after a 2 µs settling wait, and ends about 73.5 µs after reset. Each ratio takes the band whose lock-voltage estimate lies nearest 0.875 V between 0.45 and 1.30 V, and the code whose (1 + code)·(c₁ − c₀)/(c₁ + c₀) lies nearest 755/1024 scaled by a 28-entry table (31.25 mV bins of the estimate from 0.45 V). The table holds the typical ring's secant over its local slope at the lock point, so that (1 + code) times the local slope of ln f aims at 2.95 /V, and `python3 -m chril.calibration` generates it from `model/tables/ring_tt.csv`. A standby exit with no drift pending raises buffer_enable 92 reference cycles after the pump is enabled, 1.90 µs after the exit, which the relock bench shows is after the loop has relocked at every corner (0.86 to 1.68 µs).

## Set-up

The project needs ngspice, the sky130A kit under `$PDK_ROOT`, Python 3 with the packages in `requirements.txt` (the layout script uses the klayout module), Verilator, Icarus Verilog, Yosys, OpenVAF, Magic and Netgen (which `signoff` runs for DRC, LVS and extraction) and `signoff`, the project's sign-off tool. Only `SIGNOFF PASS`, the last line of `signoff run`, is signed off.

```
make loop     # the transistor loop at tt, locking at 1050 MHz
make test     # the measurement code's tests
```

`make layout` draws the divide-by-3 into `build/gds/chril_divide3.gds`, `make bench-NAME CORNER=tt` runs one command bench alone on the schematic leaves in `ip/` (ring, tempends, divider, divide3, divide3_ring, divide3_free, pump, window, bias, model, relock, loop, ramp, noise, logic, reset, flow; the divide-by-3's schematic carries no wiring, so benches that hold it give its figures only through `signoff sim`, which simulates the extraction), `make divider-compare` runs the comparison with the standard-cell divide-by-3 (not run by CI), `make crossings` runs each block's shortest bench at the crossings through `signoff sim` (not run by CI), with the drawn ring's bench and a tuning table at each crossing, and calibrates N = 12 to 21 on each table and on the ss table slowed by 6% into `build/crossings/summary.md`, `make divider-crossings` runs the divide-by-3's rows at the crossings of supply and temperature (divider and divide3_ring benches, not run by CI, into `build/divider_crossings/`), `make divider-free-run` runs the divide-by-3's free-running rate at the sign-off corners (divide3_free bench, not run by CI), `make filter CORNER=tt` runs the filter's testbench, `make rtl` lints and synthesises the controller, `make tables` remakes the ring tuning tables in `model/tables/` that the logic bench reads, each corner by the tables bench under `signoff sim model/chril_tables.toml`, which takes the sign-off configuration's netlists, so a table measures the extracted ring once the ring is drawn (not run by CI). Each table's header names the ring netlist it measured, extracted or schematic, with the md5s of that netlist and of the ring's drawing, `build/gds/chril_ring.gds`; the logic bench notes a table whose drawing has changed since, and nothing opens the ring's schematic there. The controller's trim table must then be generated again from the tt table with `python3 -m chril.calibration`, which copies that line into its comment, and a test checks both, `make model-seed` runs the first behavioural seed deck, and `make plots` remakes the plots in `doc/`.

`.ci/run` checks for its tools, installs the Python packages, runs `make all` (corner headers, controller synthesis and the drawing) and `make test`, then `signoff run` on each configuration in `signoff/` side by side: `signoff/chril.toml` (kind models, every row of the specification) and `signoff/chril_divide3.toml` (kind analog, the drawn divide-by-3 with DRC, LVS, extraction, its row divider_lock_drawn and the rows divider_ring_drive at tt, ss, ff, ss at −40 °C and ff at 125 °C on the ring's own output). It fails unless the verdict is `SIGNOFF PASS` or `SIGNOFF OPEN`. Rows and parts not yet met or built are listed, with their reasons, in `signoff/pending`, which CI prints.

## What the sign-off configuration does not check

The configuration `signoff/chril.toml` is of kind models, which judges the figures that the benches print but does not check that the corners are the specification's, that the blocks are transistors, or that a figure comes from a simulation. The project covers these three in its own tests. `tests/test_netlists.py` compares the corners of `chril/kit.py` with the locked corners, and checks that every leaf in `ip/` is built from kit transistors with junction areas, holds no ideal element, source or `m=` on an own subcircuit, and that `chril_analog` instantiates each leaf once. `tests/test_bench.py` checks that the benches' decks take the corner's header and netlist, and that a failed simulation stops a bench with an error in place of a figure. `tests/test_flow.py` checks that the flow bench picks the worst corner and fails on a missing report or section. Each bench's own tests check its measurement on cases with known answers, and that a missing, truncated or garbled input fails.

## Layout of the repository

| Folder | Contents |
|---|---|
| `ip/` | one hand-written subcircuit a block, and `chril_analog`, which only wires them |
| `rtl/` | the controller and its synthesis script |
| `benches/` | plain ngspice testbenches and the decks that the command benches run |
| `chril/` | corner headers, measurement code, and one module a command bench (`python3 -m chril.bench NAME`) |
| `model/` | the behavioural loop (Verilog-A ring, XSPICE dividers and detector, d_cosim wrapper), the ring tuning tables and the linear loop equations |
| `layout/` | the klayout.db scripts that draw the divide-by-3 and the standard-cell divider it is compared with |
| `compare/` | the standard-cell divide-by-3's schematic and the configuration that extracts it |
| `crossings/` | the crossing configurations and their runner, outside CI |
| `flow/` | the OpenROAD flow script, its configuration and the controller's constraints |
| `signoff/` | the locked limits, the three configurations and the pending list |
| `doc/` | datasheet, design review, design notes, plots and the scripts that make them |
| `tests/` | tests of the measurement code, the logic and reset testbenches, and the planted faults; `tests/cases/` holds the inputs that the project writes |
