Design notes
============

Each note records a design failure met while the blocks were built and brought to every corner, with its cause and the fix taken. Figures are from schematic simulations with junction areas and estimated wire loads.

Bias
----

Pump-current pass device too weak
   With the replica's pass device at w=3 l=6 the OTA output railed at 0.05 V and the replica voltage sat 23 mV short. The pass device is now w=6 l=2.

Model bin with a negative Pclm at ss
   A start-up pull-up of w=0.42 l=20 fell into a BSIM4 bin whose Pclm is negative at ss, which stops the simulator. It is now two w=0.42 l=15 devices in series.

Stale temperature in a temperature sweep
   A ``dc temp`` sweep run after a transient in the same deck left the pnp at the old temperature and reported a 25% vref drift. The bench now issues ``reset`` before each sweep.

Trapezoidal ringing on diode-load currents
   Trap integration rang from step to step (±0.27 µA on 8 µA) on the consumers' diode currents after the supply-ramp corners, which falsified the least-current figure. The bias bench uses gear integration.

Ip·R drift from short output mirrors
   With l=2 output mirrors Ip·R drifted 4% over temperature, because the port voltage follows the consumer's pfet Vgs. Mirrors of l=4, and l=8 on the pump output, bring it to 1.9%. A low-voltage cascode is the remaining fix.

Replica sized through the mirror
   The replica was first sized from its top voltage over the output current, which folds in the mirror error. It is now the filter's own resistor unit (w=1.41 l=38.3).

PTAT current read as a failed start
   In the first cut ib_window fell to 3.4 µA at ss and −40 °C, which looked like a slow start. It was the PTAT current of a 5 µA output at −40 °C. ib_window is now two 5 µA units, 10 µA nominal, and its least current at that crossing is 7.0 µA.

vref with the process spread of a resistor and mobility
   vref was the beta-multiplier current through a resistor plus a Vbe, so it carried mobility and resistor spread and moved from 1.242 V at ss to 1.305 V at ff. It is now a ΔVbe bandgap that depends only on resistor ratios and Vbe, and reads 1.198 to 1.203 V at the three corners.

Bandgap offset multiplied by its gain
   The first bandgap (a 1:8 pnp pair and a small amplifier) gave a vref sigma of 16 mV in a 20-sample mismatch run, and vc_high reached 1.335 V, 5 mV inside its limit, because the amplifier's offset is multiplied by about 10 and the low-threshold pfet matches poorly. A 1:24 pair, a 40/8 input pair, 8/16 loads and 32/8 branch sources bring the sigma to 5 mV.

Ladder load on the bandgap
   The pump ladder's load on vref sets the bandgap's flat point and its level. Its units are 330 µm long, and the gain resistors were trimmed with that load in place.

Window comparator and reference amplifier
-----------------------------------------

Standard-threshold pfets out of headroom
   The standard pfet needs about 1.1 to 1.2 V of gate drive at a few µA, so at 1.71 V the reference OTA's input pair entered triode and regulation was lost at ss and −40 °C. Every analog pfet in the window is now the low-threshold type.

Reference loop overshoot
   A step on vref overshot by 50% with a 2.5 µA OTA tail. A tail of about 0.6 µA places the loop's crossover well below the ladder and tap poles.

Comparator hysteresis
   With a cross-coupled load ratio of 1.25 the low comparator had 37 mV of hysteresis, because its loads run in strong inversion. A ratio of 1.1 gives about 20 mV. At ff and 125 °C the hysteresis still falls to 5 and 8.5 mV; the trips hold, but that case is open.

Feedback tap set for a 1.2 V reference
   The ladder was first tapped for a 1.2 V vref, while the bias settles at 1.27 V, its flattest point over temperature. That would have moved vc_high to about 1.36 V. The feedback tap is now 19 units up the ladder, which gives trips of 0.457 and 1.292 V with the real bias at tt.

Ramp rate in the measured hysteresis
   At the bench's 29 mV/µs ramp the comparator's delay adds about 7 mV to the measured hysteresis, which reads 18 to 23 mV. On a ramp five times slower it reads 13.7 mV at tt.

Loop filter
-----------

Standby switch with standard-threshold devices
   The transmission gate measured 1.25 kΩ at 0.875 V at tt and 3.4 kΩ at ss and −40 °C, because both thresholds and body effect close it at mid-rail. Low-threshold devices on both sides give at most 298 Ω at every corner run.

Leakage from the idle forcing ladder
   At ff and 125 °C the idle ladder floated near vdd, the tap pfets had no gate drive to turn off, and 86 to 200 nA dragged vctrl to the rail. The taps are now nfet switches, with a stacked pfet pair and a grounded middle node on the high tap.

Ladder top switch
   A 20 µm top switch had 164 Ω, which pulled the high tap to 0.605 of vdd. It is 60 µm wide and the ladder is 9 kΩ.

Charge injection onto C1
   The low-threshold pfet's gate put 1.3 to 2 mV onto C1 when the standby switch opened. Half-size dummies on the C1 side bring it to 0.8 mV at tt.

Forcing resistance over its limit at ss
   With 800 Ω units in the vref ladder the forcing Thevenin resistance was 3012 Ω at ss, over the 3 kΩ limit. 700 Ω units give 2650 Ω, and the bottom unit is shortened by the enable switch's 17 Ω.

C2 on the whole node
   The filter's C2 was sized as 3.6 pF of MIM with the tap switches and wire, but everything else on vctrl, the pump, the V-to-I gate and the window comparator among it, adds 0.30 pF at tt (load deck), so the node held 3.83 pF and C1/C2 was 9.3. The least phase margin of the sampled loop was 50.7° at ff, N = 18. The MIM's second unit is now 24.75 µm long in place of 28.54 µm, which leaves 3.30 pF of MIM and about 3.6 pF on the node at tt (3.22 pF at ff and 4.04 pF at ss), and the least margin is 51.3°. Between the CI runs of f770196 and 0aed47e the reference spur rose by 0.5 dB at every corner (−86.8 dBc at ss) and the vctrl-side droop in standby by 6% (−19.8 to −25.1 mV), and the relock stayed within 1.12 µs.

Counter and output buffer
-------------------------

BSIM4 parameter error at ff and −40 °C
   An nfet of w=6 in two 3 µm fingers at l=0.15 stops the simulation with a negative u0 at ff and −40 °C. That device is a single finger of w=5.

Output duty
   Strengthening the output pfet to even out the edges moved the duty to 52.3%. The third-stage nfet is 5 µm in place of 6, which gives 50.2% at tt.

Enable gating with one latch
   A single latch transparent while in is low still cut the first pulse short when enable rose just before in. A master and slave pair on clocked inverters moves the gate signal only just after in falls, so no runt was found over a 48-step sweep of the enable edge.

Edge-rate measurement
   At ss the rise time printed −819 ps, because the 80% crossing was searched from a fixed time that fell mid-edge. The bench now searches for the 80% crossing after the 20% crossing.

Divide-by-3
-----------

No lock from an injected current
   With a plain injection current and exact 2:1 ramps the relaxation divider had almost no lock range. The injection is now a kick node that follows the ring output while Cd charges and its complement while Cd discharges, coupled into Cd through 14% of every part of Cd, so that the kick is the same share of the ramp in every band.

Slow Schmitt trigger
   With weak feedback the Schmitt trigger switched in 240 and 530 ps on the real ramp. Wider stacks and stronger feedback bring this to 90 and 155 ps, which is still above the 10% of the shortest ramp that the plan allows.

Capture into divide-by-2
   Below about 0.9 times the free-running rate the divider fell into divide-by-2 after hold was released. Larger kicks widened only the upper lock edge, so Cd was offset to centre the lock range, which costs tracking: at band 2 the free-running rate sits about 18% below a third of the ring.

Scale set for a stand-in bias
   The divider was first sized for 300 µA per starving device from a stand-in bias, while the ring draws about 210 µA at band 2 and 1050 MHz. Driven by the ring at 1056 MHz and vctrl 1.0 V in its own bench it locked at divide-by-4. Inside the loop at tt, at 1051 MHz and 0.95 V, it divides by 3. The divider was then re-sized to the ring's measured starving current (notes below).

Hysteresis that fell at ss
   Behind the ring's own bias the first-cut divider's lock range sat 15 to 30% above the ring at ss, and it divided by 2 at −5%. A DC sweep showed the Schmitt trigger's hysteresis falling from 0.256 V at tt to 0.206 V at ss. The feedback pair is gone, and the hysteresis now comes from step capacitors, 12% of every part of Cd, driven by the state node, so the swing follows vdd.

Fast at the top of band 3
   At 1.35 V the ring's tuning flattens, and the divider ran about 25% fast at band 3 at tt. Two more inverters before the switches let cd overshoot both thresholds, which stands in for the ring's own gate delay (first at l=0.3, now at l=0.15 for the drawn wiring).

Kick share
   Raising the kick share from 5.5% to 13% gave the ff high edge 10% of margin. At 16% the whole range moved up and the ss low edge fell below 7.5%, so 13% was kept.

Mirror copies near weak inversion
   With the first sizes, two of five mismatch samples at tt fell to 3.75% of margin at 0.4 V, because the copies run near weak inversion there. The mirrors were doubled (pfet w=24, nfets 2 × 9.6, all at l=0.5) and Cd was scaled about 2.3 times to re-centre. The discharge switch is two w=3 devices, because an nfet of w=6 at l=0.15 falls in a bin with a negative u0 at ff and −40 °C.

Schmitt trigger share of the ramp
   The loop delay is now deliberately a large part of the period, so the trigger's share of the shortest ramp no longer bounds the design. Tracking is judged by the lock edges.

Ring period moved by the running divider
   With the first divider bench the running divider modulated the ring's period by ±2% from cycle to cycle through bias_p and bias_n (tt, band 2, 0.875 V). This was not measured again on the final divider.

Drawn divider divided by 6
   The first drawing put the pmos and nmos halves of each gate about 20 µm apart and every crossing at the left end of the rows, so each logic net carried 10 to 20 fF and the extraction held 779 fF of wiring. The trigger-to-switch delay grew from 0.27 to 0.9 ns, inject_b and select reached only 1.3 and 0.9 V, and at band 3 and tt the divider divided by 6. Removing the extracted capacitors on trigger, state, switch_drive, charge_gate and the delay nodes alone restored lock. The gates are now drawn in small interleaved groups with their crossings beside them, the diffusions are aligned at their top edge and the stub pitch is 0.34 µm. The wiring fell to 442 fF, and on cd from 116 to 52 fF.

MIM plates over the routing channel
   With the MIMs above the met2 channel, each coupling plate left floating at band 3 picked up 20 to 30 fF of wiring. The MIMs now stand in one line beyond the channel.

Mirror finger width against the ring
   Split into 4 µm pfet fingers, the charge mirror copied the ring's 20 µm starving pfet 30% high at 0.4 V, and 2.4 µm nfet fingers copied the ring's starving nfet 14% low, because narrow devices of the same length shift their threshold. Fingers of 8 µm (pfet, +7% at 0.4 V) and 4.8 µm (nfet, −5.6%) are used.

Delay chain slower once drawn
   The two l=0.3 delay inverters ran 2 to 2.5 times slower drawn, with 4 to 6 fF on each node and end diffusions of 0.535 µm against the 0.29 µm that the schematic assumed. The delay pair is now w=2/1 at l=0.15, and the state, switch and drive inverters are twice as wide, which brings the switch delay back to 0.31 and 0.28 ns against 0.27 ns in the schematic.

Band 3 slow and narrow once drawn
   With the extracted load on cd the divider ran 10 to 20% slow at band 3. Cd's fixed part was cut from w=l=10.36 to 6.9 µm, and the fixed kick part raised from 5.32 to 6.3 µm, because the narrower lock range of the drawn divider (10 to 20% at tt against 22% in the schematic) left the ss low edge near 5%. An intermediate cut of 7.2 µm gave 7.5, 11.25 and 6.25% at tt, ss and ff.

Bands 0 to 2 behind the ring at ff
   Centred on band 0 at 0.4 V and band 3 at 1.35 V alone, the drawn divider kept only 1.25% at band 0 and 1.35 V at ff, and 3.75% in bands 1 and 2. The ring's band steps shrink with vctrl (band 3 over band 0 is 2.23 at 0.4 V and 1.92 at 1.35 V at tt, 2.18 and 1.80 at ff), faster than the divider's. Every band unit and its kick and step shares were cut to 0.78 of their area, chosen with single lock probes on an edited extraction (0.88 left band 2 below 7.5% at ff). The smaller plates shortened the wiring on cd, trigger and state by about 2 fF each, which ran band 3 about 5% fast at 1.35 V, so Cd's fixed part went from w=l=6.9 to 7.3 µm.

Lock judged non-monotonic near an edge
   At ff, band 0 and 1.35 V, one probe failed at +5% and locked at +7.5%, so a bisection near an edge can read low. The margins are read as lower bounds.

MIM top plates under met4
   Magic counts met4 over a MIM's top plate as coupling to met3, about 84 aF/µm² or 5% on each capacitor. The top plates are contacted along a 1.2 µm strip at their lower edge only.

Schematic divider without its wiring
   The divider is centred on its extracted netlist, and the schematic no longer carries estimated wire loads. On the schematic alone band 0 at 0.4 V did not lock even 5% from the ring at tt, so the divider bench read 0% (``signoff sim signoff/chril.toml divider --corner tt --schematic``), where the extraction read 10%. Every bench that holds the divider runs the extraction under signoff, and `make bench-divider` on the schematic leaves is no measure of its margin.

Standard-cell divider slower than 1050 MHz at ss
   Two sky130_fd_sc_hd__dfxtp_1 and a sky130_fd_sc_hd__nor2_1, drawn and extracted, divided by 3 only up to 1016 MHz at ss and divided by 4 at 1050 MHz (`make divider-compare` on commit 3eb1571). The path from q1 through the nor into the first flop must settle within one input period, and the extracted wiring and the cells' own parasitics slow it from 1484 MHz (kit cell netlists alone) to 1016 MHz. The relaxation divider is kept, and divides up to 1363 MHz at ss at the top of the ring's range.

Standard-cell divider refused by the lock rule
   Judged by the lock-edge search's rule, which bounds each output period to three input periods within 0.03 input periods, the extracted standard-cell divider at ff failed at 1515 to 1750 MHz and passed at 2000 MHz (first run of the comparison on commit 67651c2, stopped once this was seen). Its output periods moved by up to 20 ps in a pattern of seven output periods, because the counter's clock input at N = 21 changes its load with its state. The comparison now asks for three input edges in each of ten output periods, each period within 10% and the ten within 0.5% of 30 input periods.

Divider recentred on the settled drawn ring
   Released after the ring's start-up, the divider with units 1.11 times their earlier sides read band 0 at 0.4 V 6.25% from its low edge at tt, ss and ff and band 3 at 1.35 V 4.69% from its high edge at tt (divide3 bench), and the divider bench at ss held only 5% at band 0's low edges and at band 3's high edge at 1.35 V. A fixed part cut from 7.5 to 7.3 µm square left band 3's high edge at tt within a grid step (4.06%). A fixed kick part of 6.9 or 7.3 µm in place of 6.3 raised that edge to 6.25 or 7.5%, but band 0 at 0.4 V then fell into divide-by-2 for a few cycles at a time 5% under the ring at ff. The kick part stays at 6.3 µm, the fixed part is 6.9 µm square, unit 0 and its shares grew 1.078 times in side and unit 1 and its shares 1.029 times, chosen with single lock probes on edited extractions. The divide3 bench then read 6.25, 8.75 and 6.25% at tt, ss and ff, and the area grew from 4053.8 to 4103.1 µm².

Slips on the ring's own output
   The kicked divider took its kick polarity from inject's level, and both inject edges kicked cd, so its lock range followed inject's duty. ring_out is high for about 42% of its period near the top of the ring's range, while the divider bench drove inject from a clean 50% clock, so the divider passed there and slipped on the ring itself: on the divide3_ring bench at tt (signoff sim of commit 1071263) every judged out3 period at band 3, 1.225 and 1.35 V lasted other than three ring periods, and one of 22 at band 0, 0.4 V. Wider devices in the ring's restore chain brought ring_out to 49 to 50% high and band 3 held, but band 0 at 0.4 V then divided by 2, so the ring stays as drawn. The divider was then retimed: a true single-phase flop took the side of the threshold that cd stands on at each rising input edge, the ramps stopped once cd had crossed, and the kick, its polarity select, the park latch and the delay chain went. That divider stood still without its input (below).

Band 0 near divide-by-2 at ff, 1.89 V, 125 °C
   The kicked divider's lower lock edge in band 0 at 0.4 V rose toward the ring at high supply and temperature, and under it the divider fell into divide-by-2: the divider bench at ff, 1.89 V, 125 °C read 1.25% (signoff sim of commit 1071263), a crossing that no bench had run. The retimed divider read at least 15% there.

Step too small for band 3
   With the step's fixed part at 3.7 µm square the retimed divider ran faster than the ring in band 3 at 0.4 V: its slowest dividing input was 1.05 times the ring at tt and 1.11 times at ff, 1.89 V, 125 °C (probes with the divider bench's drive on the extraction, outside signoff). Band 3 has no unit switched in, so the fixed step part and the wiring on cd set its swing alone. At 4.6 µm band 3 at 0.4 V holds at least 10% below the ring at every corner and crossing.

Lock rule on retimed edges
   The lock rule counted the inject edges inside each out3 period. With out3 retimed onto inject's rising edges an out3 edge lands within picoseconds of an inject edge, so one period counted two edges and the next four, and locked probes read as slips. Each out3 edge is now placed among the inject edges by interpolation, and each judged period must span three input periods within the tolerance.

Divider that stood still without its input
   The retimed divider was a one-flop synchronous divider. Each ramp stopped once cd had crossed, and state moved only at a rising input edge, so with the input stopped out3 made no edge at any of the twelve points of the divide3_free bench at tt (signoff sim of commit 02ec731). It had no free-running rate to lock, and no bench had run it without its input. The flop is gone. The threshold inverter sets state through a nand with the retimed hold, the charge switch takes state_b and the discharge switch the nor of state and the trigger, so the divider runs free. A pulse from each rising input edge inverts the kick plates, a share of every part of Cd, toward the threshold that cd is heading for. A latch holds state's polarity through the pulse, so a flip within the pulse leaves the kick where the pulse put it and no flip returns it. The polarity never comes from inject's level, and inject's falling edge moves nothing. The divider bench read a least margin of 5% at tt and ss on the extraction (signoff sim outside CI), at band 0's upper edge and band 2's and band 3's lower edges at 0.4 V and band 3's upper edge at 1.35 V at tt, and band 2's lower edge at 0.4 V at ss. With a kick of 0.4 of the moving plates in place of 0.5, band 3's upper edge at 1.35 V read 2.5% at ss, −40 °C, 1.71 V.

Kick lost in the polarity mux
   With the mux passing the latch node itself during the pulse, kick_select hung on a node that only the latch's weak keeper held, and it moved 1 V in 350 ps, so the kick plates never switched (schematic at tt, outside signoff). Both mux inputs are now driven, latch_b and an inverter's copy of it.

Kicked flips undone at the pulse's end
   With a 200 ps pulse, a two-stage kick driver behind the mux and the trigger's keeper at l=1, a kick that took cd 0.14 V past the threshold left the trigger at 0.63 V, and the pulse's end took cd back before state flipped (schematic, band 0 at 0.4 V at tt, input 20% above the ring). The lock range reached only 10% above the free-running rate. One inverter now drives the kick plates from the mux, and the keeper at l=0.5 finishes a flip once begun.

Pulse as long as the input's high time
   A pulse latch reset through two stages starved by the ring's bias held the kick for 1.05 ns of the 1.37 ns input period at band 3, 0.4 V at tt, and a plain three-stage chain at l=0.5 held it for the whole high time (extraction, outside signoff). While the kick was held the running ramp brought cd to the threshold, so the kick acted as a threshold lowered for most of the period, and 5% under the ring the divider flipped on the first input edge of its charge and divided by 2. The pulse is now three inverters long, 230 ps at the top of the range at tt against the ring's 261 ps high time and 185 against 192 ps at ff, and band loads on its first node stretch it by about 25 ps in band 0. With 194 ps the divider lost lock from the ring's frequency up in band 0 at 0.4 V at tt, and loads that stretched band 0 to 330 ps took band 3 to 280 ps through their switches' wiring, past the ring's high time (extraction, outside signoff).

Switch delay too long once drawn
   Four gate delays before the ramp switches let cd overshoot by about the ring's own gate delay on the schematic, where the divider ran free at 0.85 to 0.91 of a third of the ring at tt. On the extraction the same chain ran it at 0.55 to 0.73, slowest at band 3 and 1.35 V, where it fell out of lock on the ring's own output. The chain is gone, the discharge stops on the trigger itself, and the trigger, the state nand and the step's buffers are wider. The capacitor was then re-fitted on the extraction (divide3_free bench and single lock probes, outside CI).

Band ratio across corners
   The ring's band 3 runs 2.63 times as fast as its band 0 at 0.4 V at ss, 2.37 times at tt and 2.19 times at ff, while Cd's replica bank, all MIM, holds the divider's ratio near 2.4 at every corner. So on the extraction, with a kick of 0.4 and the capacitor 1.08 times its fitted size (scratch runs outside signoff, before the last re-fit), the divider ran free at 0.96 of a third of the ring in band 0 at ss and 0.84 in band 3, and the other way round at ff (0.87 in band 0 and 0.94 in band 3 at 0.4 V). That spread sets the lower lock margin in band 0 at 1.35 V at ss and the upper one in band 3 at 1.35 V at ff. The ring's band 3 capacitance is mostly its devices', whose share likely moves with the corner, but no run has checked that, and it is not mended.

Upper lock edges at ss, −40 °C
   The free-running divider's rate against the ring moves by about a tenth across temperature at ss: at 125 °C its lower edges bind (5% in band 2 at 0.4 V), and at −40 °C, 1.89 V its upper edges fall to 1.25% in band 3 at 1.35 V and 3.75% in band 0 at 0.4 V (divider bench, signoff sim of commit 01317fe outside CI), under the 5% that divider_lock_ss_cold asks for. Near those edges the out3 periods alternate by about 0.08 input periods while the ring runs at its own frequency beside the injected clock, beyond the bench's 0.03. In single probes outside signoff with the clock 5 and 10% above the ring in band 3 at 1.35 V, a kick of 0.5 of the moving plates held at 10% but not at 5%, and a kick of 0.6 at 5% but not at 10%, so that edge is set by the alternation more than by the kick's size. The retimed divider held 10% at this crossing, but stood still without its input. The cause of the move was the threshold inverter's lower crossing (Lower crossing held by the keeper at ss, −40 °C, below).

Lock judged on each out3 period
   The lock-edge search counted a probe as locked only when each of its last five out3 periods spanned three input periods within 0.03. Near the edges at ss, −40 °C and at ff, 125 °C the out3 periods alternate about three (2.97 and 3.03, or 2.93 and 3.07 input periods), or repeat three periods that add to nine, while out3 keeps its phase to the input. The rule called those slips, and at ss, −40 °C, 1.71 V it called the probe at the ring's own frequency in band 3 at 1.35 V unlocked (periods 3.07, 3.05, 2.97, 3.03, 2.98, 3.02 and 2.98), which stopped the divider bench there (signoff sim of commit 5ab19bb outside CI). The rule now bounds the phase: each out3 edge's place among the inject edges, less three input periods for each out3 period before it, must stay within 0.15 input periods over the five periods. Every record that the old rule passed passes it, and a slip or a rate held more than 1% off a third still fails. With it the divider bench on the extraction of 5ab19bb read 5% at ss, −40 °C at 1.71 and 1.89 V, and 10 and 5% at ff, 125 °C at 1.71 and 1.89 V (signoff sim outside CI).

Divide-by-two at ff in band 3 at 1.1 V
   On the ring's own output at ff (−40 °C, 1.89 V) the divider with its kick polarity latched from state_b held three ring periods at 19 of the divide3_ring bench's 20 points, but in band 3 at 1.1 V (ring 1952 MHz) its first out3 period after release lasted 3.7 ring periods and every one after it two (signoff sim on the extraction of commit 5ab19bb outside CI; the CI runs of commits ba6e4a2, 4b8f7b1, 627d76a and cbf4cc3 read one point missed at ff on the same circuit, and a scratch deck of the bench's netlist on the extraction of commit 681a731 read the same). Its free-running rate there was under a third: with the input gated off after 30 ns the extracted divider ran 3.44 ring periods an out3 period (the same scratch deck). The waveforms of that point, read by script, show the cause. The pulse starts about 175 ps after ring_out's rising edge and lasts about 185 ps, 0.34 to 0.70 of the 511 ps input period. The first pulse of each charge comes 270 ps after the charge began, with cd near the bottom of its ramp (0.65 V), and lifts cd to 1.13 V, past the threshold, so the charge ends after one input period. At 1.225 V the same kick took the threshold inverter past its switching point only after the pulse had ended, and it fell back, so three held there by a small margin.

   First repair tried, band 3's kick share. The fixed part's kick plate was made smaller and its step plate larger with their sum held, and unit 2 took the difference, so that bands 0 to 2 kept their plates (scratch schematics, each drawn by the layout script and extracted by ``signoff extract``, outside CI). On the ring's own output at this point shares of 0.44, 0.42, 0.40, 0.38 and 0.35 all held three from the third or fourth out3 period on, but during pull-in 0.44 ran 2.34 and 2.59 ring periods an out3 period and 0.42, 0.40 and 0.38 2.7 to 2.8, where 0.35 ran 3.07 to 3.30. With 0.35 the divide3_ring bench held every point at tt, ss, ff, ss −40 °C and ff 125 °C, divider_lock read 10, 10 and 5% at tt, ss and ff and 5 to 10% over the five mismatch samples at tt, divider_free_run 17.3, 17.7 and 18.9%, and the divider crossing rows 5% at ss −40 °C (1.71 and 1.89 V), ss 125 °C 1.89 V, ff 125 °C 1.71 V and ff −40 °C 1.71 V (signoff sims outside CI on that tree). But at ff, 125 °C, 1.89 V divider_lock_ff_hot read 3.75%, band 3's upper edge at 1.35 V (5% at 0.875 V), in the same signoff sims. Scratch runs of the divider bench's search on band 3 alone, one point a process, read band 3's upper edges at 0.875 and 1.35 V there as 0 and 3.75% with 0.35, 1.25 and 5% with 0.40, 2.5 and 5% with 0.42, 3.75 and 5% with 0.44, and 5 and 10% with 0.47; the scratch and signoff searches disagree at 0.875 V with 0.35, which was not looked into. No share held both points, so the share stayed 0.47.

   Why the two points pull apart. The divider's free-running rate against the ring falls with temperature. In band 3 at 0.875 V it ran 3.36 ring periods an out3 period at ff, −40 °C, 3.48 at tt and 3.78 at ff, 125 °C, 1.89 V (input gated off after 30 ns, scratch deck). cd's charge slope was the same at both ff temperatures (0.811 and 0.806 V/ns) while the ring's period fell from 605 to 558 ps, so at the same charge slope (cd is MIM, so about the same mirrored current) the ring runs about 8% faster hot, and cd's ramps, whose swing is set by capacitor ratios and the supply, do not follow. One free-running cycle lasted 2030 ps cold and 2109 ps hot. The charge ramp, from cd's lowest point to the threshold inverter's flip, took 860 ps at both, and the time from that flip to the state's fall 242 ps at both; the 79 ps came from the step and kick transitions after the charge starts (206 against 239 ps to cd's lowest point), the discharge ramp (540 against 557 ps) and the threshold inverter's rise to the state's rise (105 against 133 ps). So of the cycle's 12.5% growth in ring periods about two thirds is the ring speeding up at a given current and one third the divider's own delays. Mending the 1.1 V point needs a smaller kick at −40 °C, and the 125 °C edges need at least the present one. Doubling the state inverter (8/4) moved those times by about 10 ps and the rates by under 0.3%.

   Second repair tried, a kick that grows with temperature. A diode-connected nfet foot (w = 6 and 12 µm) under the kick driver's pull-down, edited into the extracted netlist, was meant to make the kick's swing the supply less an nfet threshold, so that it grows with temperature. It ran band 3 at 1.1 V at ff, −40 °C at 2.4 to 2.6 ring periods an out3 period, and the scratch search read 0% at band 3's lower edges at 0.875 and 1.35 V at ff, 125 °C, 1.89 V. The kick's low level is no longer held by a switch to ground, but its waveform was not examined. It was not kept.

   A probe, not a repair: the step and kick drivers' pull-ups were fed from an ideal rail, 1.89 V times (bias_n + vdd − bias_p) over its value at ff, −40 °C in band 3 at 0.875 V (a behavioural source edited into the extracted netlist, scratch deck), so that the plates' swing follows the starving references' gate voltages, which fall 6.4% from −40 to 125 °C there. The free-running cycle stayed at 3.36 ring periods cold and fell from 3.78 to 3.66 hot, so that swing takes out under a third of the shift. Those gate voltages also fall 11.5% at 0.4 V, where the cycle grows only 6% (3.25 to 3.45 ring periods), while the ring's frequency over cd's charge slope rises by about 8% hot at both points (7.5 and 9%). So the ring's speed-up at a given current is not carried by its references' gate voltages, and its source was not found. A cd swing that follows whatever sets it is the repair not yet tried.

   Two more repairs that failed, each a scratch edit of the extraction of commit f3ede99 run outside signoff. A shorter pulse (the pulse chain's six devices 1.5 times as wide) held band 3 at 1.1 V at ff, −40 °C at three, but a scratch search of the divider bench read band 3's upper edges at ff, 125 °C, 1.89 V at 1.25 and 2.5% (0.875 and 1.35 V). A blank of the first pulse of each charge (late_b made the nor of end_2 and a signal high for the first 310 ps of each charge at ff, −40 °C, 536 ps at ss, −40 °C, from three inverters with one slow device each at l=0.5) held band 3 at 1.1, 1.225 and 1.35 V at ff, −40 °C and at 1.35 V at tt on the ring's own output, but read band 3's upper edge at 1.35 V at ff, 125 °C, 1.89 V at 2.5%: on a single probe there with the input 5% above the ring, out3 slipped, and a kicked flip that ended a discharge rose only part way and fell back before the next pulse completed it.

   Repair taken, the kick's polarity from the threshold inverter. The polarity latch took state_b, which the charge switch, the state buffers and the discharge gate load, so it follows the threshold inverter a gate late and slowly: at ff, 125 °C, 1.89 V in band 3 at 1.35 V with the input 5% above the ring, state_b took about 200 ps to fall after a kicked flip. The latch now takes trigger_fb, the keeper inverter's output, which is state_b's value one lightly loaded gate after the threshold inverter, and the keeper inverter is 2/1 for the latch's load. On the extraction of commit 5e600f8, band 3 at 1.1 V at ff, −40 °C held three ring periods from the second out3 period after release (scratch deck of the divide3_ring bench's netlist). The first pulse of each charge there now finds cd at 0.46 V where it found 0.63 V, lifts it to 1.00 V, and the threshold inverter falls to 0.77 V and recovers; with the fixed part's kick plate 5 or 10% larger in area (scratch edits of that extraction) the point still held three from the second out3 period on; the kick still returns to the old state's rest for about 250 ps after a flip that ends after the pulse, as it did with state_b, and how a gate's lead moves the lock edges as far as it does was not traced. Scratch searches of the divider bench on the scratch edit of the same change read band 3's upper edges at ff, 125 °C, 1.89 V at 15% at 0.875 and 1.35 V (5 and 10% with state_b), and the lower edges in bands 0 and 1 at 0.4 V at ss, −40 °C, 1.71 V at 5%. While the divider is held, the kick now rests low and the pulses lift cd about 0.3 V from ground, where they took it 0.3 V below ground. In the fresh-clone CI run of commit eda049d, which keeps these circuits, divide3_ring held every point at tt, ss and ff, divider_lock read 10, 5 and 5% at tt, ss and ff (10, 10 and 5% with state_b; at ss band 0's lower edge at 1.35 V binds), its five mismatch samples 10, 10, 5, 5 and 10%, and divider_lock_drawn 15, 13.75 and 15%. The signoff sims of make divider-crossings and make divider-free-run on commit 5e600f8, outside CI, read 5% at ss, −40 °C (1.71 and 1.89 V, lower edges), 10% at ss, 125 °C, 1.89 V, 15 and 10% at ff, 125 °C (1.71 and 1.89 V), 5% at ff, −40 °C, 1.71 V, no slipped point on the ring's own output at ss, −40 °C and ff, 125 °C, and a free-running rate within 15.2, 15.7 and 17.6% of a third of the ring at tt, ss and ff (17.4, 17.9 and 19.2% with state_b). The free-running divider now runs faster against the ring (its least rate 0.85, 0.84 and 0.82 of a third at tt, ss and ff, against 0.83, 0.82 and 0.81), and the lower lock edges, where the input is slower than the ring, bind.

Ring-drive crossings first run at ff, 1.71 V and ss, 1.89 V
   The ring-drive crossing rows first ran at ss at 1.89 V (−40 and 125 °C) and at ff at 1.71 V (−40 and 125 °C) on the circuits of commit 926c6a7 (``signoff sim signoff/chril_divide3.toml divide3_ring`` with those corners and supplies, outside CI, about 6 minutes a run). Three held every point. At ff, 125 °C, 1.71 V two points of 20 slipped, both in band 3. At 0.875 V (ring 1670 MHz) out3 divided the ring by two for about nine out3 periods after release and then held three; the bench's own deck of that group on the extraction of commit f3ede99, with the kick's polarity from state_b, held three from the first period (scratch run), so this point is lost by the change of latch source. At 1.35 V (ring 1918 MHz) out3 made no edge after release: cd stayed near ground with the trigger and state_b high, as while the divider is held, on both latch sources (the bench's own deck of that group, rerun on the extraction of commit f3ede99, and a scratch deck of the divide3_ring netlist at that point); ring_out is above half the supply for 190 ps of its 521 ps period there (36%), and the cause is not traced. Neither point is mended (the next note gives the repair tried at 0.875 V), and both are listed in ``signoff/pending``.

Divide-by-two at ff, 125 °C, 1.71 V in band 3 at 0.875 V
   On the ring's own output at ff, 125 °C, 1.71 V in band 3 at vctrl 0.875 V (ring 1671 MHz), with the kick's polarity latched from trigger_fb and the keeper inverter at 2/1, out3 held two ring periods in each of the 74 out3 periods from 60 to 150 ns after a release at 25 ns (a scratch deck of the divide3_ring bench's netlist, vctrl held by a source, on the extraction of commit 7c42077, outside signoff; the extraction of commit f3ede99, with the latch on state_b, had held three there). The cause is trigger_fb's delay. The keeper inverter's output also runs to the latch, about 15 µm away, so it carries 13.2 fF of wiring (1.8 fF of it to cd), and at 2/1 it turned 130 ps after the trigger rose and 169 ps after it fell, where state_b turned 69 and 125 ps after (the same deck with the divider's nodes saved, 60 to 100 ns). So at a pulse's end the latch could still take the state before a kicked flip.

   First repair tried, the latch back on state_b with the keeper inverter kept at 2/1. An edit of the extraction that moved only the latch's two input devices to state_b held three in each of 49 out3 periods at this point and in each of 38 in band 3 at 1.1 V at ff, −40 °C, 1.89 V (40 to 100 ns). Drawn by the layout script, the latch's wire moved from trigger_fb to state_b, whose wiring grew from 15.3 to 20.7 fF (its met3 riser moved beside the trigger's, with 3.5 fF between them), and band 3 at 1.1 V at ff, −40 °C then divided by two in all 58 out3 periods, while this point held. Two other placements of the latch's input pair, beside the charge switch on either side (state_b's wiring 18.3 and 19.0 fF), each also tried with the keeper inverter at 1/0.5, did the same (scratch layouts, extracted by ``signoff extract``, the same decks). Edits of the drawn extraction showed that the point turns on state_b's load: with every capacitor on state_b scaled by 0.74 out3 held three in 30 of 42 periods, and held every period only when trigger_fb also carried 9.3 fF more; moving state_b's coupling to cd or to the trigger to ground alone left it dividing by two.

   Repair tried and withdrawn, the keeper inverter at 4/2 with the latch kept on trigger_fb (commit c8592ba). trigger_fb now turns 84 ps after the trigger rises and 59 ps after it falls, where state_b turns after 65 and 103 ps. On the extraction of this circuit the point held three in each of 49 out3 periods from 60 to 150 ns, and band 3 at 1.1 V at ff, −40 °C, 1.89 V in each of 38 from 40 to 100 ns (the same decks); 6/3 held both too (scratch). The signoff sims of ``make divider-crossings`` (its two commands run apart) and ``make divider-free-run`` on the circuits of commit c8592ba, outside CI and side by side with each other and a loop run, read divider_lock 10, 5 and 5% at tt, ss and ff, 5% at ss, −40 °C (1.71 and 1.89 V), 10% at ss, 125 °C, 1.89 V, 15 and 10% at ff, 125 °C (1.71 and 1.89 V) and 5% at ff, −40 °C, 1.71 V, each as at 2/1; divide3_ring held every point at tt, ss, ff, ss, −40 °C (1.71 and 1.89 V), ss, 125 °C, 1.89 V, ff, 125 °C, 1.89 V and ff, −40 °C, 1.71 V, and at ff, 125 °C, 1.71 V every point but band 3 at 1.35 V, where out3 still makes no edge (above); divider_free_run read 15.5, 16.3 and 17.7% at tt, ss and ff (15.2, 15.7 and 17.6% at 2/1). But in the fresh-clone CI run of commit 738fd41, which holds that circuit, the transistor loop at tt did not come to rest: locked, its error near −15 ps from about cycle 80, its last twenty errors still moved 0.13 ps a cycle after the 105-cycle record (from −14.7 to −12.0 ps over its last ten cycles), over the 0.1 ps rest rule, so lock_typical, power and the tt figures of lock_corners and model_agreement gave no value and signoff/chril.toml failed; at ss and ff the loop came to rest after 119 and 89 cycles. A row at the typical corner counts for more than one point of the ring-drive row at one crossing, and no further round was left to verify a size between, so the keeper inverter is back at 2/1 and the point stays missed: two ring periods in each out3 period.

Feedback alternating at ss, −40 °C
   The transistor loop at N = 21 at ss, −40 °C, 1.71 V (band 3, code 4) locks in frequency, with 141 feedback edges for 141 reference edges and vctrl at 1.091 V, but its feedback periods alternate between 19.96 and 20.04 ns, so the phase error swings between about −25 and +17 ps from cycle to cycle and never comes to rest (loop bench, signoff sim of commit 01317fe outside CI, which refused the record at 41.2 ps of spread over its last ten cycles). Single probes of the divider with a clean input at ss, −40 °C, 1.89 V show its out3 periods alternating in the same way in band 3 at 1.35 V (above). The retimed divider had come to rest there at 3.66 ps. The cause in the divider is not found, and the case is open in ``signoff/pending``.

Lower crossing held by the keeper at ss, −40 °C
   With standard-Vt devices in the threshold inverter, at ss, 1.71 V and −40 °C neither of its devices conducted well near cd's lower crossing, so the keeper held the trigger low until cd had fallen to about 0.45 V, against 0.68 V at 125 °C, while the upper crossing stayed near 0.92 V. Each ramp then ran about 0.23 V further when cold, and in band 1 at 1.1 V the divider ran free at 0.77 of a third of the ring at −40 °C against 0.91 at 125 °C (free-running runs on the extraction of commit 16cab9e, outside signoff), more than the kick could pull: on the ring's own output out3 let ring periods through in bands 0 and 1. A keeper at l=1.5, or none, moved the cold rate by under 0.04. With both devices low Vt (the pfet at l=0.35, the kit's least for it) the same point ran at 0.93 and 0.94 of a third, and with the pfet alone low Vt at 0.88 and 0.92.

Kick share by band
   With the low-Vt threshold inverter the free-running rate over the corners and crossings spanned 0.79 to 0.98 of a third of the ring (free-running runs on the edited extraction, outside signoff), lowest in bands 0 and 1 at ff, 125 °C and highest at 0.4 V at ss, −40 °C, 1.71 V. A kick of 0.5 of the moving plates let band 0 at 0.875 V at ff, 125 °C divide by 4 with its input 5% above the ring. A kick of 0.55 held it, but took band 3 at 1.35 V at ff into divide-by-2 with its input 5% from the ring, where the pulse is about 40% of the input period. The fixed part's kick is now 0.47 of its moving plates and each unit's 0.62, so the kick's share runs from 0.47 in band 3 to 0.52, 0.56 and 0.57 in bands 2, 1 and 0, and Cd is 2% larger than before. Single lock probes at 5% from the ring, with records of 16 out3 periods, then held at 43 of 44 points chosen at the ends of that spread. The miss, band 1 at 0.4 V at ss, −40 °C, 1.71 V with its input 5% below the ring, alternated by 0.04 input periods, and held once unit 1 and its plates grew by 4% in area, as did the seven other band-1 points probed with it. Those probes judge a longer record than the divider bench, which judges five out3 periods after five of pull-in, and were not a measure of its margin (below).

Ground parts and the period
   The period follows the moving plates alone, because a larger ground part lowers the swing in the same proportion as it slows the ramp: unit 0's ground plate cut by 9% in area moved band 0's free-running rate by under 0.3%. Band 0 is set by unit 0's step and kick plates.

Lower lock edges at ss, −40 °C with both devices low Vt
   With both devices of the threshold inverter low Vt, the divider bench at ss, −40 °C read 0% at 1.71 V (band 1 at 0.4 V, lower edge) and 2.5% at 1.89 V (band 0 at 1.35 V, lower edge), and lower edges bound at 5% at ss, 125 °C, at 1.89 V and at ff (signoff sim of commit 7412b49 outside CI): bands 0 to 2 at 0.4 V ran free at 0.94 to 0.98 of a third at ss, −40 °C, 1.71 V, and the bench's five judged periods after five of pull-in lost lock from about 0.96 of a third in band 0, where the longer scratch records had held. Slowing those bands would have taken band 0 at ff, −40 °C past the 20% free-running row (the divide3_free bench read 19.4% there). The nfet is now standard Vt: the weak region of the inverter lies near the supply only at ss and low temperature, so bands 0 and 1 at 0.4 V at ss, −40 °C, 1.71 V run at 0.92 of a third, while band 0 at ff, −40 °C moved by 1.2% or less (free-running runs on the extraction, outside signoff). Unit 0's step and kick plates are 5% smaller in area, which runs band 0 at ff, −40 °C at 0.81 of a third. The same commit's transistor loop came to rest at ss and ff (2.4 and 2.8 ps, model agreement 7.1 and 3.0%), and divide3_ring held every point at ss and at ss, −40 °C.

Loop at ss, −40 °C in the band picked at 125 °C
   At ss, 1.71 V, 125 °C the calibration picks band 1 and pump code 4 for N = 12, so a tile that then cools to −40 °C must lock in that band near 1.13 V. The analog top on transistors at ss, 1.71 V, −40 °C, N = 12, band 1, code 4, released from vctrl 1.1 V with the reference's first edge at 58 ns (``benches/loop.sp`` with those parameters, the extracted ring and divide-by-3 of commit 5ab19bb, a 1.56 µs record, one run outside CI) locked: 76 feedback edges for 76 reference edges, the error within 20 ps from 1.00 µs on and at most 3.8 ps over the last ten cycles, vctrl at 1.129 to 1.130 V over the last 300 ns, and clk_out at 600.01 MHz. On the extraction of commit 7412b49 the same run had locked within 20 ps from 1.10 µs, with 7.2 ps over the last ten cycles. On the extraction of commit 5e600f8, with the kick's polarity latched from trigger_fb, the same run (one run outside CI) locked with 76 feedback edges for 76 reference edges, the error within 20 ps from 1.18 µs on and at most 4.7 ps over the last ten cycles, vctrl at 1.128 to 1.129 V over the last 300 ns, and clk_out at 600.02 MHz. On the extraction of commit c8592ba, with the keeper inverter at 4/2 (since withdrawn, design notes, Divide-by-two at ff, 125 °C, 1.71 V in band 3 at 0.875 V), the same run (one run outside CI) locked with 76 feedback edges for 76 reference edges, the error within 20 ps from 1.18 µs on and at most 6.6 ps over the last ten cycles, vctrl at 1.128 to 1.129 V over the last 300 ns, and clk_out at 600.02 MHz.

Phase detector and charge pump
------------------------------

Reset delay too long
   Three inverters in the reset path gave 280 ps pulses at tt and 386 ps at ss. One wider inverter gives 209, 272 and 172 ps at tt, ss and ff.

Complementary outputs skewed
   up_b lagged up by 30 ps, because the pass-gate path was slower than the three-inverter path, and a wider pass gate made it worse. The first inverter of the complementary path is twice as wide.

Charge left in lock
   Separate cascodes for each code group put about 100 fF on the summing nodes, which could not settle through the switch within a 200 ps pulse, and the pump left −1.5 fC each cycle in lock. The code switches now sit on the source gates under one shared cascode, which leaves −0.8 fC (about 21 ps of static offset at 38 µA).

Sink cascode too narrow
   A two-unit nfet cascode left the sinks too little drain voltage at 40 µA, and up and down differed by 3.9%. A four-unit cascode gives 0.64%.

Dummy-node follower at the range ends
   A low-threshold pfet input pair cannot follow vctrl to 1.35 V and an nfet pair cannot follow it to 0.4 V. The follower has both pairs driving one output.

Edges scattered by the default charge tolerance
   In the closed pump bench the time step skipped across behavioural and gate edges, so fb moved in jumps of up to 180 ps and the pulses varied from 167 to 252 ps. The default chgtol of 1e-14 C is larger than a gate's charge. The pump decks set trtol=1 and chgtol=1e-17.

Sink cascode too narrow for code 7
   At w=24 the sink cascode's gate-source voltage rose with the code and pulled the sinks 6% low at code 7, so up and down differed by 2.6% at tt and 3.3% at ff. A w=96 cascode held ±0.45% but its drain junction moved the static offset to −30 ps. A w=48 cascode (reference cascode w=12) holds 1.1% at every corner with the offset within ±7 ps.

Mismatch read with the dummy railed
   At ff, 125 °C and 1.71 V the pump bench reads 3.54% of up/down mismatch against the 3% target. Its DC read steers the whole up current into the dummy node, which the follower can sink only about 8 µA of, so the dummy and up_sum rise within 0.1 V of vdd and the idle low-threshold output switch leaks up to 1.6 µA into vctrl, which the read subtracts from the sinks. The node currents of the same read give at most 1.39%. In the loop the dummy sits at vctrl and this state does not occur. Longer up switches (output l=0.5, dummy l=0.6) bring the read to 1.51%, but they move the static offset by up to 3 ps and shorten the up reset pulse, so they were not taken. The case stays open.

Ring
----

V-to-I summed into a pfet diode
   The standard pfet needs 1.3 to 1.4 V of source-gate voltage here, so the V-to-I nfet entered triode above about 1.1 V and the tuning flattened. The currents are now summed into the nfet diode (bias_n), the V-to-I arrives through a low-threshold pfet mirror, and bias_p is derived from an nfet copy.

Inverters at twice the minimum length
   With 0.3 µm inverters the ring reached only 1.10 GHz with the starving fully on, below the 1615 MHz top of band 3. The inverters are 0.15 µm (low-threshold nfet with a standard pfet), which raises that ceiling to 2.37 GHz. Flicker noise is higher as a result, and the noise budget must show its cost.

Starving devices too strong
   With four times the reference current per stage, the ring was limited by its inverters, and the frequency moved only 1.26 times for 1.79 times the current. The stages now copy twice the reference.

Band 3 flat at low vctrl
   Band 3 moved only from 1045 to 1073 MHz below 0.6 V, with partial swing. A 2.9 fF MIM capacitor fixed on each stage node keeps it current-limited.

Reservoir capacitors on the supply nodes of the stages
   About 100 fF of MOS capacitance on each stage's top and foot nodes let the starving devices conduct all cycle, which doubled the frequency and lost control. They were removed.

Slow start from the operating point
   From the balanced operating point the ring's start is seeded only by numerical noise and takes 4 to 16 ns. Benches start the ring with an enable step, which gives a start within 3.5 ns.

Standby crowbar current
   Floating stage nodes drew 27 µA in the restore stage with the ring stopped. Stage 1 is parked high and stages 2 and 3 low while enable is low.

Band bits in the ring bench
   ngspice's ``vector(n)`` fills 0 to n − 1 rather than zeros, so the band bits came out at 1 and 2 V. Every element is now set explicitly, and every measured value is cleared before it is read, because a failed ``meas`` keeps its old value.

Kick on the filtered offset gate at enable
   The offset mirror was cut by a series switch in standby, so it fell out of saturation, and at each enable its gate charge moved the filtered node by 2.0 mV. That recovered through the 264 kΩ filter over about 0.66 µs and moved the ring by 0.16%, which the loop carried as about 8 ps of extra static error. The offset current is now steered into a dummy diode while enable is low, and the filtered node moves by less than 1 µV at enable.

Offset current with a PTAT coefficient
   With the bias's ib_ring rising about 2600 ppm/K, the first-cut ring's frequency at 0.4 V moved 44 to 50% from −40 to 125 °C, against the 10% row. The compensated offset below replaced it.

Compensated offset current
   The offset is now 10 µA of ib_ring (PTAT, still steered into the dummy diode in standby) plus a CTAT part made in the ring. Two low-density low-threshold diodes (w=160 l=1) set a gate near two Vgs, and a low-threshold follower puts about one Vgs across a res_high_po of l=28 (about 30 µA at tt), whose drain shares the V-to-I mirror. The drift from −40 to 125 °C fell from 44 to 50% to −3.8, +6.7 and −9.1% at tt, ss and ff.

Follower switched off in standby
   With the CTAT follower switched off in standby, bias_n took 13 ns to rise at enable. The follower stays on, its copy is sunk by the standby clamp, and the ring starts about 7 ns after enable.

Band switches that hid part of each unit
   At w=2 the band switches hid part of each unit near the top of the range at ss, which spread the steps from 1.33 to 1.42. They are w=4, and the steps are 1.22 to 1.29 at every corner.

V-to-I out of headroom at ss
   The V-to-I ran out of headroom at 1.71 V, so the ss bands spanned only 1.55 to 1.76. It is a low-threshold nfet of w=40 over a res_high_po of l=9, with a w=40 mirror and a w=8 foot switch, and the least overlap at ss went from 26.8 to 53.6%.

Lowest band just outside the estimate window at ff
   With the first compensated offset, tempends at ff found no band for 600 MHz when the band was chosen at 125 °C, because band 0's estimate was 0.435 V, below 0.45 V. The offset was cut by about 8%, which puts it at 0.483 V.

Tuning flat at the top
   Widening the V-to-I moved the flat region below 0.5 V, but the top still flattens, because the ring is limited there by its inverters rather than by its current (band 0 at tt rises only from 795 to 826 MHz between 1.2 and 1.35 V while the current rises 31%). A second V-to-I branch with a higher threshold made it worse, and doubling the starving widths sped the ring up evenly without changing the shape. The local slope still falls to 0.29 of the secant, so the trim's correction table carries the shape.

Floating plates of the open band units
   An open band unit's bottom plate floated behind its off switch, so it kept the charge that standby or the last band change left on it. Stage 1 parks at vdd, so after every enable its open units started charged, were pumped up from below ground by the off switch, and the ring crept faster for microseconds (tt, band 3 at 0.9 V: 1339.6 MHz 30 ns after enable, 1347.5 MHz at 2.8 µs and still rising). A plate started uncharged held 1365.5 MHz, and at 125 °C the switch's leakage pulled it down by 0.28% over 3 µs, so the plate had no single resting state. Every unit now has a minimum nfet, on while the unit is open, that ties its plate to its stage, as the divide-by-3 does with its units.

Ties that load band 3
   The first ties ran band 3 9.6% slow at tt, because a tied plate puts its switch's drain junction straight onto the stage. A gate pair in place of the 1.2 µm fixed MIM matched the tt tuning, but it does not follow the cap corners as the divider's MIM fixed part does, and the drawn divider's band 3 low edge fell to 3.4% at tt with passives low. The band switches are now folded about a shared drain, which halves the junction on the plate, and the fixed MIM is 1 µm square, the least that can be drawn. The tt tuning then reads within 0.2% of the old ring's first readings in every band at 0.875 V (0.9% at band 3 and 0.4 V), and the ring is flat after enable (band 3 at 0.9 V held 1338.50 MHz within 0.01 MHz from 20 to 600 ns at tt, and 1358.82 MHz from 20 ns to 2.9 µs with tt devices at 125 °C). Band 3 still sits 2.1 to 2.7% above the old readings at ss and 2.5 to 4.5% below them at ff, because the ties' junctions do not scale like MIM, so the divide-by-3's fixed part went from 7.3 to 7.5 µm square. The divide3 bench then read 11.25, 11.25 and 7.5% at tt, ss and ff (8.75, 11.25 and 6.25% with the 7.3 µm part) and 6.25% at tt with passives low, and the divider bench held its 10, 5 and 5% grid steps.

Drawn ring 2.3 times slower than its schematic
   The first extraction ran the ring at 0.44 to 0.5 of its schematic frequency, mostly from the wiring on the stage nodes. Each stage node carried 17 to 21 fF of wiring, because the three stage tracks ran the length of the upper row and the link from stage 3 back to stage 1 crossed it; about 3 fF of each was coupling to a neighbouring stage's track, and stage_3 had 2.6 fF to enable. Each unit's plate node carried 8 to 9 fF, from the band lines and bias_p and bias_n running under the MIMs' bottom plates, and in band 3 every unit is tied onto its stage, so that load landed on the stage as well. top_k and foot_k carried 5.5 fF each.

   The three stages now stand side by side as columns that share their starving strips, with the inverter pfets below and the nfets above a 0.8 µm corridor that holds only the gate contacts. Each stage's drains, the next stage's gate and its gate load (the dummies, or the restore input for stage 3) are joined by links of 1.5 to 4 µm, stage 3's link back across the core on met2, and top_k and foot_k are straight li lines from the starving finger to the inverter. Each stage's units stand in a mirrored group beside the core (stage 1 upper left, stage 2 upper right, stage 3 lower right), entered by a short rise so that the two groups on the right keep apart. The MIMs stand in a line over bare substrate, each unit's tie and switch next to its own plate, and the band lines run in a bus beyond the devices. Magic counts met4 lying over a MIM as coupling to its bottom plate (0.57 fF for a covered 2.4 µm plate against 0.27 fF for one contact), so each top plate is contacted by a single via3 at each edge. Stage 1 enters its group 2 µm further out, which evens its wiring with the other two. The control inverters and the output driver moved into the bias row and the filter capacitors above the rail at the left end, which took the block from 11103 to 8623 µm².

   Extracted, each stage node now carries 5.8, 5.8 and 6.1 fF of wiring, each unit node 1.5 to 1.9 fF, top_k 1.8 fF and foot_k 0.8 fF, and the block's wiring fell from 655 fF (the first drawing, without its fixed MIMs) to 592 fF.

Ring centred on its extraction
   On the first extraction band 3 at 1.30 V ran 584 MHz at ss against 1175.8 MHz on the schematic, and the ring there was held by its stages' own drive into the wiring more than by the starving current: 4 fF more per stage cost 12.5% at ss, the 3/1.5 µm inverters at 4/2 µm gave 10.5%, the w=2 restore input and dummies at w=1 10%, and the 1 µm² fixed MIM 6 to 11% (probes of edited extractions, outside signoff). The inverters are now 4/2 µm, the restore input and dummies w=1, and the fixed MIMs are gone, since the drawn stage's own 6 fF of wiring keeps band 3 current-limited. On the second drawing band 3 at ff and 1.30 V ran 2376 MHz with a w=2 restore and did not run at all with w=1: the restore's output carries 13 fF of wiring to the driver in the bias row, and the w=1 NAND could not swing the driver's 9 µm of gate, so ring_out stopped. The driver now sits behind two inverters of 2/1 and 4/2 µm. Band 0 at ff, 125 °C and 1.71 V ran 639 MHz at 0.45 V, and the controller's estimate there reads about 0.07 V under the true lock, so the units are 1.16 times their sides and XRvi is 18 µm long (was 13.14), which also keeps band 3 at ff and 1.35 V under the divider's ceiling. The extraction of commit f7e8f64 then gave, at band 0 and 0.45 V and band 3 and 1.30 V: tt 327.8 and 1650.3 MHz, ss 249.2 and 1256.6 MHz, ff 465.1 and 2250.3 MHz, ss at −40 °C 221.1 and 1192.4 MHz, and ff at 125 °C and 1.71 V 505.5 and 1993.7 MHz, with band 0 at 0.55 V at 592.4 MHz there and band 3 at ff and 1.35 V at 2292.7 MHz (ring tuning deck through ``chril.ring.point_frequencies`` with the extracted divide-by-3, outside signoff).

Slow start with the enlarged reference
   With the sixteen-unit reference the tables bench failed at band 0 and 0.4 V: the ring's first rising edge came 23 ns after enable at tt, where the deck's 30 ns record and its 8 ns start-up cut left three edges. bias_n settled about 9 ns after enable, but bias_p stayed at the supply until 12 ns and reached its level at about 25 ns, since the refc copy slews the refp chains' 80 µm² of gate with the small current of the low end. The benches' records and start-up cuts assume a start within about 8 ns, and so does the loop's preset. A start-up kick now pulls bias_p down through two series nfets and lifts bias_n through two series pfets for the three long-channel gate delays after enable. With the kick at w=1 and 2 µm bias_p fell 0.3 V past its level and the period took about 10 ns to settle; at w=0.6 and 1.2 µm the ring's first edge comes 5.6, 7.2 and 4.4 ns after enable at 0.4 V and 5.0, 6.2 and 4.1 ns at 1.35 V at tt, ss and ff, and its second period is within 3% of the settled one except at ff and 0.4 V, where the first is 48% long (loop_ring deck with the extraction of commit f7e8f64 and the kick devices added to it, outside signoff). The kick's devices cost the block 1800 µm², because the bias row grew past the stage core.

Bias poles of the enlarged reference
   The AC run of bias_p and bias_n from vctrl on the extraction (ring_drawn bench, commit f7e8f64) reads bias_p at 38.4 to 77.5 MHz and bias_n at 62.3 to 111.2 MHz over vctrl 0.4 to 1.35 V at ss, against a budget of 100 MHz. A reference built as four 0.5 µm units in series has an L of 2 µm, and its own pole falls with the square of L while its flicker falls with its gate area, so the two trade at a fixed W/L. On the schematic, the pfet reference as two chains of two units took bias_p at tt and 0.4 V from 60.6 to 80.8 MHz, and the single-unit reference of the earlier ring read bias_p 77.8 MHz and bias_n 116 MHz at ss and 0.4 V, under the budget as well, since bias_p follows bias_n through the refc copy and carries both poles (scratch runs of the same AC deck outside signoff). The sixteen-unit reference stays for its flicker, and the poles stand open in ``signoff/pending``.

Drain current of a reversed device
   The ring_drawn bench first summed its starving devices' currents with a sign for each device that the extraction lists source first, and read no forward current in stage 1's pull-down. ngspice reports a kit transistor's id in the sense it conducts, whichever end is listed first: an op run of one nfet listed both ways read 1.289e-4 A for each. The bench now adds every device's id as read.

Drift read inside the ring's settling
   The ring deck read six periods from the fourth rising edge, 10 to 25 ns after enable, while the drawn ring's period was still settling behind the sixteen-unit reference and the start-up kick. Early periods at 125 °C ran up to 25% fast and at −40 °C up to 25% slow, so the drift read 23.4, 23.1 and 21.3% at ss, tt and ff. The deck now pauses at 22 ns, the start-up time of the tuning runs, and reads six periods from the first rising edge after it. On 90 ns records at ss (both ends, bands 0 and 3, 0.4, 0.875 and 1.35 V) and at tt and ff (band 3 at 0.4 V), six periods from 22 ns read within 0.11% of the periods after 50 ns, and starting at 26, 30 or 34 ns moved no point by more than 0.12%. The settled drift is 14.0, 12.3 and 8.5% at ss, tt and ff, largest at 0.875 V.

Ring pole read from the start-up
   The model fit stepped vctrl at 20 ns and fitted the ring's pole to the edges after 8 ns, so the settling was read as a slow pole of 11.5 ns at ss, which cost about 10° at the crossover. The divider is now released at 22 ns, vctrl steps at 32 ns, and the fit takes the edges after 22 ns. The pole at ss reads 4.0 ns, and the sampled loop's least margin went from 47.6 to 52.9°. The pump bench's ladder and lock runs count their seven edges after 22 ns, which moved its lock voltage at ss from 0.798 to 0.923 V, where the model's band 3 also locks, and the ramp bench's sweeps hold vctrl to 26 ns and are fitted, like its holds, from 22 ns.

Model
-----

Divider latency longer than a ring period
   The drawn divider's latency from a ring edge to out3 is 1.10 ns at ss, longer than the 0.95 ns ring period at 1050 MHz. Carried as the clock delay of the model's divide-by-3 flops, it made them drop ring edges, and the model loop at ss never locked. The flops now switch 10 ps after the ring edge and the latency is a line of four buffers on out3.

Ring lag that grows at low vctrl
   The ramp bench fits each band from one vctrl sweep through a single-pole lag, but the ring's lag grows at low vctrl, so the sweep read up to 2 to 4% high at 0.65 V against the static table. A slower descent below 0.75 V brings this to 1.4 to 1.7%. At 27 °C the sweeps agree with the static table within ±0.5% from 0.8 to 1.25 V.

Latency read from the step size
   At a 15 ps step the divide-by-3 latency read about 60 ps longer than at 5 ps (535 against 471 ps), so the ramp bench's latency holds ran at 5 ps. They now run at 10 ps, which reads the latency of the drawn divider within 0.65 ps of 5 ps (15 ps reads 1.6 ps off).

All bands in one sweep
   Sweeping all four bands in one run put band 2 1.3% low at 0.95 V. Each band now runs from its own operating point. The cause was not isolated.

Tracking error against ramp rate
   At 16.5 °C/µs the ss error at N = 12 reached 803 ps against 412 ps at 8.25 °C/µs, because the error that follows a ramp grows with its rate and code 1 gives that ratio its lowest loop gain. The bench ramps at 8.25 °C/µs.

Ring speeding up after release
   In the CI run on the drawn divider the model settled 22% faster than the transistors at tt (0.50 against 0.64 µs), because the transistor loop undershot further. With the divide-by-3 and counter attached, the ring at a fixed vctrl gains 0.6 to 1% over about 1 µs after release, with time constants near 20 and 200 ns (at the ss preset 1048.0 MHz at 10 ns, 1054.1 at 200 ns and 1055.5 at 680 ns), and the tuning table, read within about 10 ns of enable, misses it. The model's ring first carried a warming term with two time constants from release, fitted in the loop bench from a 400 ns ring record. The cause was found later in the ring, not in the divider. A record with hold never released drifts the same way (tt, band 2: 1052.3 to 1055.6 MHz over 280 ns) with the bias nodes within 0.05 mV. The open band units on stage 1 have floating bottom plates, and stage 1 is parked at vdd in standby, so those capacitors start charged. After enable the plates swing about 0.5 V below ground and the off band switch slowly pumps them up. With the plates started uncharged the ring holds 1063.82 MHz flat from 57 to 176 ns. The loop bench then started them uncharged (``.ic``), and its model carried only a flat offset against the fitted tuning. The open units are now tied to their stage (Ring, Floating plates of the open band units), and the ``.ic`` is gone.

Model fit cost
   The fit took 7.8 of 13 minutes of the model bench at tt. It now reads five tuning points instead of seven (within 0.13 to 0.46% of the seven-point fit, below that fit's own error), the loop bench fits only the band it presets, and the detector pulse run is 25 ns instead of 62.

Tuning fit's slope at the lock point
   The model's ring took its local Kvco from a cubic in ln f over five points from 0.5 to 1.4 V. In the loop bench at the trimmed code (outside CI, on the filter before its C2 was trimmed) the two warm ring records 40 mV apart near lock put the true slope 5.0% below the cubic at tt, 3.5% below at ss, 8.6% above at ff and 3.9% above at tt with passives low, and the model settled 9.4% slower than the transistors at ff and 14.8% slower at tt with passives low. The warm records now give the model a slope as well as an offset against the fitted tuning, taken at their mean vctrl. Rerun on the same transistor records, the difference fell to 0.0% at ff and 11.1% at tt with passives low, stayed at 3.2% at tt, and rose from 8.8 to 17.6% at ss, where the model now settles later than the transistors for a reason that was not found.

Load of the other blocks on vctrl
   The model's vctrl carried the filter's MIM C2 alone. An AC run of the whole analog top at the lock point, less C2 and the R-C1 branch, reads 0.28 to 0.33 pF more from the pump's output and follower inputs, the filter's tap switches, the ring's V-to-I gate, the window comparator's inputs and the wires, which put 3.83 pF on the node at tt where the plan has 3.6 pF. A fit of the same run from 0.1 to 100 MHz matches the model's R (with its 300 Ω standby switch), C1 and C2 plus this load within 2%. The load deck (``model/fit_load.sp``) now measures it at 0.875 V and 20 MHz, the model adds it to vctrl, and the loop analysis adds it to C2. C2's MIM is trimmed by the tt load (Loop filter, C2 on the whole node).

Sampling at the reference
   Review V4 estimated the detector's sampling as half a reference period of delay, 5.6° at a 1.56 MHz crossover. The impulse-invariant loop, which ``tests/test_linear.py`` checks against a time-domain run of real-width charge pulses within 0.5%, loses only 0.5° to the sampling on the plan loop, because each charge packet lands on C2 at once and the ring's phase leaves every packet with zero slope. A half-period delay would apply to a current held over the whole reference cycle. The phase-margin and bandwidth rows are taken on the sampled loop with the ring's fitted pole and the dividers' fitted latencies (the model bench), and the noise bench shapes its sources with the same loop.

Controller
----------

Standby timer not cleared
   The standby timer was not cleared on entry, which made a standby exit take 20 µs. It is cleared.

Detector released a cycle late
   pfd_reset was released a cycle after hold. It now falls with hold, on the same reference edge.

Recovery path of the fb request
   The first request-launch scheme had a 10 ns recovery path from rst_n. The flop on the falling edge of ref now takes rst_n directly.

Ripple adders on the estimate path
   In the first OpenROAD flow run the path from compute_ratio through the lock-voltage estimate to compute_band missed setup by 4.87 ns at the slow corner (ss, 100 °C, 1.60 V, 5% derate), and timing repair could not close it. The platform maps every adder onto its half- and full-adder cells, whose ripple chains ABC cannot restructure. With the adder map left empty in ``flow/config.mk``, ABC maps the arithmetic for speed, the synthesised area falls from 27,897 to 25,957 µm², and the routed block meets setup with 1.394 ns to spare at the slow corner. The RTL is unchanged.

Loop bring-up
-------------

The loop was closed first with behavioural blocks around the kit's R and C (``model/loop_behavioural.sp``) and then with the transistor blocks swapped in one step at a time (``model/swap/``, ``make swap``). Each step starts 2 ns off in phase from the measured lock voltage and runs 2 µs at tt. The figures below were measured with ``chril.measure`` on each deck's waveform, before the ring's offset-steering fix. The loop bench with every block as transistors, after that fix, gives 3.9 ps over the last ten cycles and settles in 0.74 µs (``make loop``).

.. list-table::
   :header-rows: 1

   * - Deck
     - Transistor blocks
     - Largest error, last ten cycles
     - Settling to 100 ps
     - Final vctrl
   * - loop_behavioural
     - none
     - 2.4 ps
     - 0.70 µs
     - 1.063 V
   * - step1_pump
     - bias, detector, pump, filter
     - 16.1 ps
     - 0.58 µs
     - 0.982 V
   * - step2_ring
     - and the ring
     - 18.3 ps
     - 0.54 µs
     - 0.946 V
   * - step3_counter
     - and the counter and buffer
     - 15.6 ps
     - 0.54 µs
     - 0.945 V
   * - loop bench
     - all nine
     - 3.9 ps
     - 0.74 µs
     - 0.949 V

Partial first divider pulse
   In the swap decks, hold fell while ring_out was high, so the first divided pulse was cut short and the first fb edge came 0.4 ns early. Hold is retimed on a falling ring edge in those decks.

Feedback edge ahead of the detector's release
   The behavioural divide-by-7 gives its first output on its first input edge, so the detector would have missed the first reference edge. pfd_reset is released 10 ns before hold in the swap decks.

Preset frequency error
   A preset 4 to 5 mV off the lock voltage started the ring 0.3% fast, which added a frequency step to the phase step and raised the undershoot from about 500 to about 700 ps. The presets are the measured lock voltages, and the loop bench finds its preset by a search on the ring at the corner.

Behavioural edges on the time grid
   An adc_bridge passes each behavioural ring edge at the next time point, so in the first swap step the fb edges fell on the 19 ps grid and the error alternated between +16 and −3.5 ps. Decks with the transistor ring do not show it.

Figure names under a command bench
   signoff adds the bench's name to every figure that a command bench prints, so the loop bench's first figures (``loop.phase_error_ps``) were read as ``loop.loop.phase_error_ps`` and the rows found no value. The bench prints bare names.

Control-language expressions
   ngspice does not evaluate ``{vdd/2}`` in a ``meas`` inside ``.control``, so the first loop decks stopped with an invalid right-hand side. The decks pass the supply in with ``.csparam`` and compute the threshold as a vector.

Divider latency in the model
   adc_bridge passes an edge at the next time point, so the model's fb edges jittered by up to a step, about ±50 ppm of frequency a cycle. An RC of 200 Ω and 10 fF on the oscillator output makes the step control close in on every crossing, which leaves 0.8 to 2.3 ps rms.

Pump source cost in the model
   A pump source with a separate term for each code tripled the model's run time. One lookup on a single code-value node takes 3.3 s for each simulated µs at 1.05 GHz.

Preset release on a ring edge
   In the model the preset release fell on a ring edge, so the first fb edge came one ring cycle early. The release is moved to the middle of a ring cycle.

Relock frequency from edges
   The model's fb edges wobble by about ±6 ps, so a frequency from a four-cycle edge average read up to 80 ppm while locked. The relock bench takes frequency from the oscillator's phase node.

First comparison of model and transistors
   The first model-to-transistor comparison read 54.5%. With the deck's nominal 2 ns lead the first transistor error was only 0.65 ns, because the reworked divide-by-3 starts early, and the two rings started 0.46% apart at the same vctrl. The transistor reference now sits 2 ns ahead of the fitted first fb edge, and the model is rerun from the transistor loop's measured first error. The comparison then read 12.1% at tt.

Search for the preset voltage
   With the ladder at exactly 0.6 and 1.1 V the preset search kept the far ladder point as one end of its bracket and crept toward the target like regula falsi, missing 0.2% after four runs at ff. It now takes the secant through the two runs nearest the target, with at most six runs.

Search for the lock voltage at the other temperature end
   In the first CI run the tempends bench failed at ss: for 750 MHz its search kept the forced 0.6 V point as one end of its bracket, reached 751.6 MHz (0.21% off, against 0.2%) and then crept away from the target for five runs. It then took the secant through the two runs nearest the target, with at most six runs, as the loop bench's preset search does. That needed 33 ring runs at tt, so the search now steps with a parabola in ln f through the three nearest points, the forced deck also gives 0.875 V, and the secant is kept for the case with no root nearby (18 forced points, then 12 to 15 search runs in two or three rounds).

Warm records read during the divider's start
   On the drawn ring the loop bench stopped at ss in its first warm record, whose halves differed by 603 ppm. At hold release the divide-by-3 starts to draw on the ring's bias and pulls bias_p down about 6 mV, and the sixteen-unit reference takes about 13 ns to restore it at ss and 7 to 8 ns at tt and ff. The record was read from 5 ns after release, so its first half caught the recovery, while the ring had settled from its enable well before release. A record of the same deck run to 250 ns held 957.11 to 957.30 MHz from 53 ns on, so nothing slower is left in the ring. The records now run to 90 ns and are read from 20 ns after release, with the same 500 ppm rule between their halves.

   With the records at rest the bench stopped on its preset, since the lock lay far above the first pair at ss. On the drawn ring the lock sits about 20 mV below, 34 mV above and 56 mV below the ladder's estimate at tt, ss and ff, where it sat 55 to 100 mV below it before the ring was drawn. The first pair now sits 60 and 20 mV under the estimate, and when the lock lies outside it a second pair 40 mV apart is centred on the lock.

Bench run time
--------------

Benches 2.3 times slower on another host
   The CI run after the divider was drawn took almost two hours, and the ring and tempends benches had not finished in 20 minutes at tt. One ring transient of band 0 at 0.4 V took about 16 s on the host used since, against about 6 s a point in the run that last passed, with the same decks and the old or the new divide-by-3 alike. The extracted divider itself cost only about 17% more than its schematic in the divider bench. The ring, tempends, pump and divider benches and the model fit were cut, as the notes below describe, and every bench's time-out was raised.

Counter and buffer simulated where they load nothing measured
   The ring deck and the pump's ring deck ran the counter and the buffer as transistors, though the counter loads only out3 behind the divide-by-3 and the buffer's latches and driver load nothing that those decks measure. Each is now its input charge at tt (20 fF on out3, 10 fF on ring_out). The ring's frequencies moved by at most 0.08% at tt and ss, and a band 3 run took 19 s instead of 43 s.

Ring records sized for the slowest start
   Every ring point ran a fixed 8 ns of start-up and 10 to 16 periods, sized for ss at −40 °C, where the margin left beyond the last measured edge was only about 5 ns. The deck now pauses at each crossing of ring_out and ends at the tenth rise, with a limit twice as long that costs nothing unless the ring fails to start. A ``resume`` after a run has reached its stop time starts the analysis again, so the deck checks the time before each one.

Floating node after removing the counter
   With the counter gone from the pump's ring deck, the 25 fF wire load left on fb floated. The operating point failed and ngspice fell back to a transient operating point without an error, so the divider started from another state and the ring ran 0.75% fast. The wire load went with the counter.

Ring periods repeat in threes
   The divider draws on the ring's bias once per divide-by-3 cycle, so a frequency counted over part of a triple scattered by up to 0.2%, which moved a Kvco taken over 30 mV by about 4% at ff. The pump bench now counts whole triples after the start-up.

Window comparator in the locked pump run
   The pump's locked run simulated the window comparator, which only watches vctrl. Its load on vctrl is now measured by an AC analysis at 50 MHz at the lock voltage in the currents deck (98 fF at tt, 122 at ss, 90 at ff) and stands in the locked run as that capacitance with the window's bias leg. The run took the same 30,200 points in half the time.

Lock-edge search order
   The search started at 5% and stepped out, so the 21 of 24 edges that lock at 15% took two probes each. Each edge is now probed at 15% first, then at 10%, then at 5%, then bisected, which gives the same grid and the same result for a contiguous lock range. The timepoints of the divider bench fell by 36 to 42% at tt, ss, ff and in two mismatch samples, with every margin unchanged but one edge of sample 1, which sits on 15% and moved up one step. Lock probes that enabled and released 1 ns earlier were tried and dropped, because the inject phase at release moved band 1 at 0.4 V from 15 to 10% at tt. A shorter release was dropped too, since at 0.4 V bias_p is still 1.23 V at 6 ns (tt) against 0.59 V settled.

Ring records of the lock-edge search
   The ring round's step was sized by band for the ff ring at 1.35 V, so records at 0.4 V ran at up to 185 steps a period at tt, and the first 1 ns of each ran before the ring was enabled. The step is now set by band and vctrl, scaled by the run's own ring speed (see below), with a failing check below 50 steps a period, and the ring round enables at its start. Shorter records were not taken, because at 0.875 V the ring still drifts at the end of the record and a 16 ns stop reads 0.2 to 0.4% low.

Operating point's first attempt
   The plain Newton attempt at the operating point failed at 300 of the 324 ring points of a CI run and at every operating point of the pump's currents deck, each time before gmin stepping succeeded. The ring and currents decks set ``option noopiter`` and start with gmin stepping, which gives the same frequencies at tt (2 ppm at ff and 125 °C) and currents, and runs about 15% faster in the currents deck.

Ring grid and drift table in one deck
   The ring bench ran a ten-point grid in every band and then the drift table at −40 and 125 °C. It now runs 0.4, 0.875 and 1.35 V in every band at the corner's own temperature and at both ends (36 points at tt, 24 at ss and ff, where the corner is one end). The secant-ratio figures, which are no row and needed 16 more points, are no longer printed by the bench. Every shared frequency is within 0.04% of the old deck's.

Ring record length
   The measured frequency is read over six periods from the fourth rise and is still settling then (band 3 at 1.35 V drifts 0.35% over the next 30 periods at tt). Reading fewer rises moved it by up to 0.15%, and 50 instead of 67 steps a cycle by up to 0.08%, so neither was taken. Each point now ends at the tenth rise, the last edge it reads.

One-element vectors in ngspice
   ``compose`` with a single value gives a scalar, and ``vector(1)[0]`` reads empty, so each point list in the ring deck carries a spare trailing entry.

Frequency steps below the search tolerance
   The ring's measured frequency is not smooth in vctrl at the 0.1 to 0.2% level (898.26 MHz at 0.6958 V and 902.09 MHz at 0.6966 V, band 2 at 125 °C, tt), about the size of the tempends search's 0.2% tolerance, so about half of the searches need a second run. The tempends searches now run in rounds, one ngspice process a round, at 55 steps a cycle of their target.

Pulse corners in the lock probes
   Every corner of the 50 ps inject pulse is a breakpoint, where ngspice cuts the step to a tenth and restarts at first order, so the lock probes ran up to 48% above their 50 steps a period. The divider bench drives its inject inverters from a tanh of a sine with the pulse's slope and timing at mid-swing, and its lock rounds take about 20% fewer points. One edge of one mismatch sample (band 3, 1.35 V, high) moved from 5 to 10%: with the pulse it settled only in the fifth pull-in period, and with 90 more input periods both sources lock there at exactly 3.000.

Ring steps sized for ff at every corner
   The divider's ring round ran at 76 to 125 steps a period at tt and ss, because its steps were sized for the ff ring. Band 0 at 0.4 V now runs first, and the other points' steps are scaled by its speed against the ff ring, less an 8% spread seen over the corners and samples, never below the ff steps and with the failing check below 50 steps a period kept. The ring round fell from 29.8k to 19.2k points at tt.

Marginal lock probe at 50 steps
   At ss, band 3 at 1.35 V, the low edge probed at 10% is unlocked at 50 steps a period and locked at 100 and 200, and slips at 25 and 35. The ss figure at that edge (5%) may read one step low. The probes keep 50 steps a period.

Ring read during its start-up in the lock-edge search
   The lock-edge search read the ring from 5 ns, leaving out two edges, and scaled every point's step by band 0 at 0.4 V against the ff ring. The drawn ring settles 12 ns after its first edge at tt and 20 ns at ss, so at ss band 3 at 0.4 V was read from periods still lengthening from 1301 to 1640 ps, and the point's step left it 48.5 steps a period, which stopped the divider bench (CI run of commit 06c23bf; a mismatch sample stopped at band 3 and 1.35 V with 49.6). Band 0 at 0.4 V read 235.0 MHz at ss against 230.6 MHz settled. Each point now has two records, both read after 22 ns. The first runs at twice the ff steps, and the second at 55 steps a period of the first record's frequency for eight periods, and its frequency must still leave 50 steps a period.

Divider released during the ring's start-up
   The lock probes released the divider 5 ns after the ring's enable, while the drawn ring's bias still overshot. At tt, band 0 and 0.4 V, 5% under the ring, the divider divided by 2 from its first output edge to the end of the record, so the edge read 0%, and released at 22 ns the same probe divided by 3 (a probe of the CI run's deck). The controller releases the dividers two reference cycles after the ring's enable, so the probes now release at 22 ns, after the ring's start-up. Every lock record is 16 ns longer, and the comparison of the standard-cell and relaxation dividers keeps its 6 ns release.

Pump ring runs
   The pump bench's ring runs each ran a fixed 24 ns at 10 ps steps in a process of their own. They now share one process, stop after seven rising edges past the start-up at 50 steps a cycle of 1050 MHz, and the ladder, which only picks the band and the code, runs at 1.5 times that step (counts within 0.21% at ff, band and code unchanged).

Locked pump run settling for nothing
   The locked pump run started with no phase error and had to pump the whole static offset (up to 33 ps), so it needed three decays and 20 cycles. The detector pulse deck now also measures the pump's charge with the edges together and with feedback 30 ps late, and the lag at which the two balance presets the locked run's phase. The run is sized for half a decay and a ten-cycle window, and its settling check allows 0.1 ps of drift a cycle between the window's halves, as before. Two mismatch samples' spurs moved by about 4 and 5 dB (−93.5 to −97.6 and −100.1 to −95.3 dBc), because neither the old nor the new record is at rest there (−98.2 and −103.4 dBc from 1 µs runs).

Sample ladders that do not repeat
   Rerunning the CI ladder deck of one pump mismatch sample gives the same counts as fresh single runs, and those differ from the CI record by up to 0.96%. The cause was not found.

Model ring as the controller run's cost
   The adc_bridge passes an edge at the next time point, and the 200 Ω and 10 fF RC on the model's output made the step control close in on every crossing: at ss 4.3 M time points and 0.89 M rejected points for 105 µs, with ±20 to 55 ppm of numerical frequency error a reference cycle in lock. The Verilog-A ring now places a time point 4 ps after each rising crossing with ``$bound_step`` and splits the rest of the cycle into equal steps of at most a tenth of a period, and the output is less sharp. The controller runs take 0.7 to 1.7 minutes instead of 3.6 to 5.4, with edges 4.0 ± 0.07 ps after the crossing and ±2 ppm a cycle in lock. OpenVAF stops on ``ceil()`` ("intrinsic llvm.ceil.f64 not found"), so the rounding is a real-to-integer assignment. A first bound dropped points between the oscillator's crossing and the RC node's, so 112 of 1232 edges came 37 to 40 ps late; the step splitting removed them.

Model fit records
   The vctrl step record ran about 20 ns past the first fb edge that it needs and now ends 1.5 ns after the edge that band 2's tuning predicts. The ring pole at ff moved from 0.871 to 0.933 ns and the divide-by-3 latency by −2.4 ps. The divider latency holds and the detector pulse run step at 10 ps instead of 5 ps, which reads the latency within 0.65 ps and the pulses within 0.25 ps, so the note on latency read from the step size no longer applies at 10 ps (a 15 ps step still reads 1.6 ps off). The controller's library is built while the fits run.

Droop runs in one process
   Merging the relock bench's three droop runs with ``alterparam`` and ``reset`` took 53 s for two runs against 27.5 s for one, because ``reset`` costs as much as a new process. They stay separate.

Loop record sized from the model
   The transistor loop ran 1.5 times the model's settling after a preset read from ring runs within 10 ns of enable, so at ss its settling (1.26 µs) was a vctrl slew from the 1.037 V preset to the 1.018 V lock point, and the set-up before the transistor run took about 13 minutes at every corner. The band now comes from the pump's ladder in one process, the preset vctrl and the first fb delay from two short records of the warm ring (``benches/loop_warm.sp``), and the model's fit and first run go on beside the transistor run. The transistor record ends itself in 20 ns pieces once its last ten errors lie within 100 ps and within 10 ps of each other, with a 2.5 µs limit that fails the bench. Settling is now the loop's response to its 2 ns phase step (0.48, 0.82 and 0.30 µs at tt, ss and ff).

Static error read from a creeping tail
   After the 2 ns step the error creeps for over a microsecond, with a time constant near R·C1 (about 0.33 µs). Ending at ten cycles within 100 ps read 35.7 ps of static error at tt where a record at rest reads about 2.5 ps. The rest rule of ten errors within 10 ps still takes a tail that rises about 0.9 ps a cycle at ss, where the bench reads 2.8 ps while a run started near lock and held to 0.1 ps a cycle rested at 24.3 ps (tt 8.0 ps). The bench prints the tail's slope (``tail_drift_ps_per_cycle``) beside the figure. A drift bound in the bench's record would add about 0.7 µs at ss.

Lock run started at the balance offset
   The static error was tried as a second transistor run beside the settling run, started at the pump's charge-balance lag. It took 1.0 to 1.1 µs to come to rest, longer than the single run's tail, so the bench took 26.8 and 25.8 minutes at tt and ss against 20.2 and 23.9, and it was dropped. The warm deck's first fb edge sat 21 ps (tt) and −86 ps (ss) off the loop deck's, and the balance lag (+4.7 and −2.8 ps) is a poor estimate of the rest error (+8.0 and +24.3 ps).

A parameter named limit
   ``limit`` is a built-in function of ngspice's expressions, so ``.param limit=`` stops the deck with an expression error. The loop deck's record limit is named ``longest``.

Trim bins too coarse for the ring's top
   With the tied band units the logic bench's trim_gain_ss case read 1.43 times the nominal loop gain at N = 12. The trim table had seven bins of 125 mV, and the ss estimate of 0.954 V fell just inside the bin whose entry suits estimates near 1.05 V, where the ring's local slope has dropped to about 0.56 of its secant. The scale changes by 12 to 25% for every 31 mV of estimate above 0.85 V, so the table now has 28 bins of 31.25 mV, generated from the tt table by ``python3 -m chril.calibration`` and compared with the controller's parameter by a test. A flat table (ss 1.52, tt 0.63), the earlier typical-shape table (ss 1.52) and a table fitted to all three corners (worst 0.70, which lowered the ss bandwidth toward 1.5 MHz) were tried before. The remaining error is mostly the code's step, since (1 + code) moves by 50% between codes 1 and 2.

Static error read at rest
   Even inside the 10 ps rest rule the tail still rose 0.83 to 0.87 ps a cycle at tt and ss, and it creeps in steps and pauses, not as one decay. Two records run for 197 cycles (4.0 µs) from the bench's own preset rested at +4.28 ps at tt and +0.69 ps at ss, where the bench had read 12.17 and 20.66 ps. A fit of rest + a·exp(−n/τ) to the bench's tails was refused by a 0.1 ps rms residual limit at both corners (1.49 and 0.43 ps), and with a 0.5 ps limit it put ss at −15.8 ps. A rule of ten cycles moving less than 0.1 ps a cycle stopped in a pause at tt, 3.8 ps from rest, and the deck's ``meas`` kept edge times only to about 1 ps. The record is now a fixed 130 cycles (2.66 µs) with no stop rule in the deck, and the bench fails unless its last ten errors move less than 0.1 ps a cycle. At 130 cycles the same records read 4.16 ps at tt and 0.49 ps at ss, with 0.010 and 0.049 ps a cycle of drift left. These runs were made outside CI and not kept.

Loop record by corner
   With the trimmed code the loop's error came to rest (the rest rule of ten errors within 10 ps moving under 0.1 ps a cycle) after 87, 124 and 71 reference cycles at tt, ss and ff, and after 63 at tt with passives low, in 160-cycle records run outside CI, so a fixed 130 cycles was 40 cycles short at ss and 60 too long at ff. The ss tail crosses zero near cycle 90 and then creeps up by 4.7 ps, with steps of 0.3 to 0.5 ps at cycles 117 and 125. The model's own error wanders by about 2 ps and never meets the rest rule, and the transistors came to rest 2.0 to 3.4 times their settling time, so the record is a fixed count by corner (105, 140 and 90 cycles), with the longest for any other corner. The transistor run took 6.6 to 8.0 s of one core a cycle, read from the ngspice process's own usage. KLU in the loop deck gave the same fb edges within 0.001 ps over 20 cycles at tt and ran 13% faster than the default solver. At the end of the CI records (commit 0aed47e) the tt and ss tails still rose 0.030 and 0.037 ps a cycle, inside the rule, so the static error read there may sit a few ps under the error at full rest, and the ff tail repeats a 0.9 ps pattern every four cycles.

Noise plot names
   A ``noise`` command after an ``op`` or ``ac`` in the same process names its spectral plot noise2 and its integrated plot noise3, so ``setplot noise1`` stopped the first bias deck with "no such plot". The noise decks now use ``setplot previous`` after each ``noise`` and write the spectral plot as an ascii raw file, which the bench reads and checks (a missing, truncated or non-finite file fails, as do generators that do not add up to the total within 1%).

Noise operating points
   A held stage node leaves the ring's operating point to gmin stepping, and the first ``noise`` run stopped with "Too many iterations without convergence" although a plain ``op`` had converged. The noise decks set ``noopiter``, as the pump current deck does. No deck uses KLU, and no nfet_g5v0d10v5 is on any noise path.

Toggling fb edges at ff
   On the drawn ring the loop bench at ff stopped with "the last 10 errors still move -0.33 ps a cycle after 90 cycles, not at rest" (signoff sim of commit 659e3a2). The error had settled by 0.66 µs, and its last 40 cycles jump between about −0.5 and 3.7 ps with no creep, so the ten-cycle slope swung from −0.33 to +0.36 ps a cycle with the window's place. Reading the fb edges with a cubic through four samples in place of the linear crossing moved them by 0.1 to 0.2 ps, so the toggling is in the simulated loop and not in the edge read. The slope is now read over the last twenty cycles, with the same 0.1 ps a cycle, while the 10 ps spread still takes the last ten. Over twenty cycles the records read −0.063 ps a cycle at ff (659e3a2), 0.022 at ff and 0.054 at tt in the CI run of 06c23bf, 0.076 at tt (659e3a2) and 0.060 at ss (007ade5), and a creep of 0.2 ps a cycle added to the ff tail fails in either direction. The cause of the toggling at ff was not found.

Loop at ff on code 2
   Once the pump's ladder counts read the settled ring, the trim picks code 2 at ff in place of code 1, and in the fresh-clone CI run of commit cfa667d the transistor loop undershot to −310 ps after its 1.34 ns first error, rested near −3 ps from cycle 45 and then crept to +4 ps, 0.35 ps a cycle over the last twenty of its 90 cycles, so the bench refused the record. A longer ff record is the likely fix, and it costs about 15 minutes of a CI run that is already over its time, so it is open. Once the divide-by-3 was retimed, the same 90-cycle record at ff came to rest after 71 cycles with its last twenty errors moving 0.086 ps a cycle (CI run of commit 5644f0d), so the row is met without a longer record; why the retimed divider changes the ff tail was not studied.

Pump rest at mismatch sample 5
   With the lock point read from the settled ring the pump bench's locked run at sample 5 still moved 0.75 ps at tt (CI run of commit cfa667d) and 0.65 ps at ss (signoff sim of commit a43d4df) across its window, against 0.50 ps, where the earlier lock point had left 0.10 ps. The locked run was sized for half a decay at the earlier lock point. Once the divide-by-3 was retimed, every one of the ten tt samples came to rest and read −87.7 to −97.5 dBc (CI run of commit 5644f0d), so the row is met; ss sample 5 is not part of the row and was not run again.

Starving mirror flicker
   The noise bench's estimate at ss is 11.5 ps against 15 ps, and the starving reference's flicker sets most of it: XMrefn alone gives 8.5 ps and XMrefc 4.1 ps (per-device integration of the bias deck of a schematic-divider run outside signoff), both at w=4 l=0.5. Flicker falls with gate area, so a reference and stage starving devices of four times the area at the same W/L would cut this share by about half, but that moves the ring's tuning and every ring, divider and loop row, so it was not applied. The bias deck weights bias_n and bias_p for half of the tuning each, which is an assumption of equal pull-up and pull-down delay. Later the reference alone (XMrefn, XMrefc, XMrefp) was built as four chains of four of the copies' units, sixteen times its gate area at the same W/L, with the copies and the divider's mirrors left at their sizes. On the drawn ring that reference gives 5.0 ps and the stage copies 7.0 ps of an 11.1 ps estimate at ss (noise bench, signoff sim of commit acd1e86), so the copies now lead.

Noise groups on the drawn ring
   On the drawn ring the noise bench stopped with "xring.x17.x0 is not a device of the ring netlist". Magic names the high-resistance poly resistors res_high_po_0p35, a kit subcircuit around res_high_po, so their noise generators lie one level deeper than a ring device, and the reference's chain devices were found by the schematic's inner net names (refn_a1), which the extraction replaces with its own (net_107_1_n12). The bench now groups transistors by the chains their channels form: a transistor on bias_n or bias_p whose chain also holds a transistor on another gate is a stage copy, and one whose whole chain sits on the starving gates and ends on bias_n or bias_p belongs to the reference. A generator takes the group of the ring device that it lies in, and the bench fails before any run if the ring lacks a net that its decks hold or sense (stage_1 to stage_3, ib_filtered). The budget now splits the stage noise into the starving copies and the rest of the stage, and gives each source's flicker part. At ss the drawn ring's estimate is 11.1 ps, led by the stage copies (7.0 ps, of which 4.7 ps flicker), then the reference (5.0 ps) and the V-to-I (4.9 ps).

A second ngspice thread in ten decks
   Ten decks in ``benches/`` set no ``num_threads``, among them the divider, divide3 and divide3_ring benches. Under signoff each bench reads signoff's own ``.spiceinit``, which sets one thread, but run outside it (``make tables``, ``make crossings``, ``python3 -m chril.bench``) ngspice ran two OpenMP threads: one record of the divider's ring round at ss, −40 °C, 1.71 V took about 11 s of wall time either way on a quiet machine, but 17.5 to 18.6 s of processor time on two threads against 10.6 to 11.0 on one. Every deck now sets ``num_threads=1``, and a test holds each deck in ``benches/`` and ``model/`` to it.

Ring records sized for every corner at once
   The divide3_ring bench took each point's step from the fastest corner's ring and its record length from the slowest corner's, so every run ran about twice the steps that its own ring needs. The lock-edge search ran a first ring record at twice the steps of a table sized for ff, only to guess each ring's frequency. ``chril.common.RING_MHZ`` now lists the extracted ring at each band and vctrl point for the corners and crossings that CI runs, from that bench's and the divider bench's own figures; a listed corner takes its steps and length from its own line, and the search drops its first record there. Both still check the steps a period and the edges that each record gave, so a ring more than 10% faster than its line fails the run, as does a divide3_ring record left with too few ring edges by a ring much slower than its line. On ``signoff sim`` outside CI, divide3_ring at ss and ss −40 °C took 7.0 to 7.6 minutes a run on two threads (10.1 to 10.6 at tt before), and the divider bench at ss and its crossings 5.8 to 6.9 minutes a run with seven runs side by side, each reading 10%.

ring_drawn at ff under signoff's settings
   signoff's own ``.spiceinit`` sets ``ngbehavior=hsa``, and under it every point of the ring_drawn bench's copy sweeps at ff (−40 °C, 1.89 V) fails dynamic gmin stepping and falls back to true gmin stepping (123 times in the deck). Run on its own, that deck took 3 minutes 14 s with signoff's settings against 29 s without them; the first sweep alone took 38 s with them, 8 s without ``ngbehavior=hsa``, 37 s with ``gmin=1e-15`` (no fallbacks left) and longer with ``itl1`` or ``itl2`` raised. In the CI run of commit 7e529dd ring_drawn at ff ran past its 20 minutes, and in the CI run of commit 4e5b343 it took 12 minutes beside the divider's crossing runs and divide3_ring, so ``.ci/run`` now starts ``signoff/chril_ring.toml`` beside the long configuration at the start, where ring_drawn at ff took 6.8 minutes (CI run of commit f95fd6a). The sweeps' convergence under ``ngbehavior=hsa`` is not mended.

CI past its two hours
   The project's CI stops a run at two hours, and the fresh-clone run of ``.ci/run`` on commit ba6e4a2 took 172.4 minutes; the run of commit 590a686 was stopped there. Each bench was then run once at tt with ``signoff sim``, seven runs side by side, under ``/usr/bin/time``. Processor minutes: divide3_ring 32 (two ngspice runs), divider 20 (its ring round 6, its lock rounds 14), divide3_free 18.4 (two runs), ramp 16.8, relock 10.3, model 9.7, ring 6.6, tempends 5.9, divide3 3.8, pump 3.4, ring_drawn 1.7, and noise at ss 26.3 (two runs); the loop's run was stopped by mistake after about 22 processor minutes, unfinished. Summed over the corners, mismatch samples and crossings that CI ran, with the loop taken at 28 minutes a corner, that is about 870 processor minutes, against 360 in 45 minutes of 8 cores. Eight copies of one divider lock probe side by side took 27.3 s of analysis each, against 19.8 s for one alone, so the machine gives about 5.8 runs' worth at eight side by side.

   Three changes. The divider's six runs at the crossings of supply and temperature and divide3_ring's two are rows of ``crossings/chril_divider_lock_crossings.toml`` and ``crossings/chril_ring_drive_crossings.toml``, which ``make divider-crossings`` runs outside CI (about 180 of the 870 minutes). The transient decks of the divider, divide3_ring, divide3_free, ring and tempends benches and of the ring, temperature, droop and warm fits take KLU as their linear solver, as the loop's deck already did: one lock probe took 13.1 s of analysis in place of 21.5 s with the default sparse solver, run alone, and its matrix load time fell too, from 15.9 to 9.2 s. And ``.ci/run`` starts every configuration at once, with the others at a lower priority than ``signoff/chril.toml``, where ``signoff/chril_divide3.toml`` had waited for the long configuration's last bench and then ran on past it. A fresh-clone run of ``.ci/run`` on commit 73e2934 with these changes was stopped after 31 minutes: with every configuration at once, about 23 ngspice runs shared the 8 cores, the loops at normal priority drew about half a core each, and ``signoff/chril_ring.toml``, then at the lower priority and with no tripled time-out, failed when ring_drawn at ff ran past its 20 minutes. ``signoff/chril_ring.toml`` now keeps the normal priority and triples its time-outs, and the divide-by-3's free-running rate (divide3_free, about 43 processor minutes over the three corners with KLU) is judged by ``crossings/chril_free_run.toml`` outside CI (``make divider-free-run``). The fresh-clone run of commit 4b8f7b1 then passed in 92.3 minutes, with the same verdicts and, to the printed digits, the same results-table figures as the run of commit ba6e4a2 but for four (README, Results); the loop at tt came to rest after 99 cycles in place of 98. CI is still planned for 45 minutes, which these changes do not reach (``signoff/pending``, ci_minutes).

   ngspice's device bypass, which keeps a transistor's last evaluation while its terminal voltages and currents stay within the tolerances, was tried first in every configuration. It took the lock probe from 27.3 to 18.3 s at eight side by side, three divide3_ring points at tt from 126.8 to 94.6 s with their rings 0.07 to 0.15% faster, and the divider bench read 10, 10 and 5% at tt, ss and ff as without it. But in the pump's DC current deck it read the source current of code 0 at 0.6 V as 1.38 mA, against 7.7 µA at the points beside it, and the loop bench stopped on it, so bypass is not used.

