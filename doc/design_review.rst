Design review
=============

The plan was reviewed before design work against the specification and its limits, by working concrete cases through it. A second reading of the plan later added the cases S1 to S5. The review of the first transistor loop added F1 to F6, a second review of the plan added R9 to R14, the drawing of the divide-by-3 with its extraction into the loop added D1 to D7, a review of the loop after the drawing added T1 to T5, a separate review of the changed gain-trim rule added V1 to V8, a last reading of the loop bench added L1, a review of the plan before the ring, the detector and the pump are drawn added W1 to W5 (W1, W2 and W5 belong to the drawn ring and stand in ``signoff/pending`` until it is built), and a review of the trimmed C2 and the sampled loop added Y1 to Y3. That review was given only the specification, the rule and the tt, ss and ff tuning tables, and worked every ratio at the three corners through the rule. Each finding below keeps its failing case, its severity, the fix taken and the test or run that covers it. A covering test marked pending is not built yet and stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A band was accepted only if its counts at the two forced voltages bracketed the target. At ss the top band never bracketed N = 21 and at ff the bottom band never bracketed N = 12, although the bands cover the range over 0.4 to 1.35 V.
     - serious
     - Each band's lock voltage is estimated from its two counts, and the band nearest 0.875 V among those between 0.45 and 1.30 V is taken. The bands are restated as 420 to 1615 MHz at tt.
     - The loop bench applies this rule to the measured ring at each corner. The model bench calibrates every ratio at tt, ss and ff with no calibration_failed, the logic bench does the same on the tt, ss and ff tuning tables, and the ring bench's range rows hold at every corner.
   * - R2
     - The gain trim held Ip·Kvco/N but not R, C or Ip, which all move over corners. With the trim error the ss loop reached 4.6 to 5.5 MHz bandwidth and the ff loop 47 to 49° phase margin.
     - serious
     - Ip is a fraction of vdd across a res_high_po replica of the filter R, so Ip·R holds over corner, temperature and supply. The trim estimates Kvco/N from (c₁ − c₀)/(c₁ + c₀). The filter is 9.1 kΩ, 36 pF and 3.6 pF.
     - chril_bias makes ib_pump from vref across the replica (R9). The model bench's bandwidth and phase-margin rows at every corner, also printed with the code one step low.
   * - R3
     - The ring's temperature budget allowed a 17% change from cold to hot, which moved vctrl by 0.27 V and pushed a band chosen hot out of range cold.
     - serious
     - At most 10% from −40 to 125 °C at fixed band and vctrl, at every process and supply corner, with compensated offset and V-to-I currents.
     - Ring bench row ring_temperature_drift and the tempends rows at tt, ss and ff (F2).
   * - R4
     - A drift request recalibrated all four ratios at the next standby exit (about 228 µs against the 2 µs relock), and drift could trip in normal service.
     - serious
     - Drift trips lie outside the normal excursion. A drift calibration measures only the current band and its neighbour for the selected ratio, and other ratios are marked.
     - Relock bench (exit with no drift pending) and the logic bench's drift cases, which check the recalibration at the next exit and the re-arm rule.
   * - R5
     - Window thresholds from a ladder on vdd moved vc_high to 1.235 V at 1.71 V and 1.365 V at 1.89 V.
     - serious
     - Thresholds come from the bias's vref, which is flat over temperature and supply.
     - Window rows at every corner (F6).
   * - R6
     - With one enable the pump ran during forcing, and the free-running detector pushed current into the ladder, so the trim chose code 7 in place of 4.
     - serious
     - Separate pump_enable and ring_enable and a pfd_reset. The pump is off and the detector in reset whenever vctrl is forced.
     - Logic bench case that checks the pump off and the detector in reset over every forcing window.
   * - R7
     - The ring's offset current reached the ring unfiltered, so bias noise alone gave 16 to 18 ps of jitter at ss against 15 ps.
     - serious
     - The offset current is filtered below 250 kHz. The filter sits on the offset branch only (see S1).
     - Noise bench, jitter_bias_ps with the filter and jitter_bias_unfiltered_ps with it shorted (1.27 and 4.39 ps at ss, estimate).
   * - R8
     - A ±15% lock range with ±10% tracking left a 3.5% margin against the 5% row, and small mirror copies had σ ≈ 4.3%.
     - serious
     - Lock range of at least ±22%, tracking within ±5%, mirror copies sized for σ ≤ 1.5%, and the divider runs to 1.05 times each corner's ring top.
     - Divider bench rows divider_lock at every corner and divider_lock_mismatch (F1).
   * - S1
     - The 250 kHz filter on the starving gate is inside the loop, because vctrl reaches the ring only through that gate. A pole at 250 kHz under a 1.56 MHz crossover costs about 80° of phase, so the loop has no phase margin left and oscillates. A ring model fitted only to static tuning leaves the pole out.
     - serious
     - The filter acts on the ib_ring offset branch only, before it is summed with the V-to-I current, and that node stays biased in standby. The starving gate follows vctrl with no added pole.
     - chril_ring is built this way and the transistor loop bench locks at tt, ss and ff. The model bench measures the vctrl-to-frequency pole with a vctrl step on the ring and carries it in the model.
   * - S2
     - The buffer could only follow ring_enable, which is high through calibration, so the tile saw a clock of about 1390 MHz at tt and 1810 MHz at ff for over 5 µs.
     - serious
     - chril_analog has a separate buffer_enable, and chril_buffer gates its input glitch-free with a latch that is transparent while the input is low. The controller must hold buffer_enable low through calibration and forcing and until the loop has settled.
     - Buffer bench (enable toggled at arbitrary times, shortest high pulse), and the logic bench's cases for buffer_enable low from reset to lock, through every recalibration, and back within its fixed count after a clean standby exit.
   * - S3
     - In an end band at ff, 125 °C and 600 MHz the loop locks legally near 0.41 V, below the vc_low trip, so drift is set after every relock and every standby exit recalibrates.
     - moderate
     - After a drift calibration that keeps the band, drift is re-armed for that ratio only once the comparator has cleared in lock there. The estimate limits stay at 0.45 to 1.30 V (R9).
     - Logic bench drift cases, which check that drift re-arms only once the comparator has cleared in lock.
   * - S4
     - The first calibration could count before the bias had started, so the slowest band's count was low and the trim kept code 0 in place of 4, with about 38° of phase margin at 600 MHz until the next calibration.
     - serious
     - The start-up sequencer waits after reset for the worst-case bias and ring-bias settling before the first count, and rst_n may be released only once vdd is in range.
     - The controller waits 500 reference cycles (10 µs) after reset before the first count, and the logic bench checks that no count comes earlier. vref settles within 3.7 µs of a 1 µs supply ramp at ss and −40 °C, the slowest case run.
   * - S5
     - A resistor ladder on a 1.2 V vref cannot make the 1.29 V vc_high threshold, and a bandgap-type reference raised to 1.3 V is no longer flat over temperature.
     - serious
     - chril_window raises vref to about 1.35 V with a transistor amplifier whose feedback ladder supplies both thresholds, with its headroom checked at 1.71 V and its offset counted in the ±30 mV.
     - Window rows at every corner. The mismatch run of F6 included the amplifier.
   * - F1
     - The divide-by-3 was sized for a stand-in bias of ideal 300 µA sources, while the ring draws about 210 µA at band 2 and 1050 MHz. Driven at 1056 MHz it divided by 4, and its Schmitt trigger took 90 and 155 ps, above 10% of the shortest ramp.
     - serious
     - The divider is re-sized to the ring's measured starving current: its mirrors copy the ring's starving devices at l=0.5 (charge pfet w=24, two discharge nfets of 2 × 9.6), and Cd is scaled about 2.3 times to re-centre the lock range. The Schmitt trigger's hysteresis comes from step capacitors (12% of every part of Cd) so that it follows vdd, the kick is 13% of every part of Cd, and two more inverters before the switches stand in for the ring's gate delay. Tracking is judged by the lock edges.
     - divider bench rows divider_lock and divider_lock_mismatch, with bias_p and bias_n from chril_ring at every band and at vctrl 0.4, 0.875 and 1.35 V, the injection swept by the lock-edge script.
   * - F2
     - With the bias's PTAT ib_ring the ring moved 44 to 50% from −40 to 125 °C at 0.4 V, against 10%.
     - serious
     - The ring's offset is 10 µA of ib_ring plus a CTAT current made in the ring from a low-threshold follower across a res_high_po. The drift is 3.7, 7.1 and 9.1% at tt, ss and ff (CI run). Its sign still differs between ss and ff, which the plan asked to avoid. The CTAT part reaches the starving current without the 250 kHz filter, so its resistor and follower noise must enter the noise budget, and it keeps about 70 µA flowing in standby by its sizes (not simulated).
     - ring bench row ring_temperature_drift; tempends rows temperature_ends_low and temperature_ends_high.
   * - F3
     - At ss the first-cut ring covered 296 to 1206 MHz with 26.8% least overlap, because the V-to-I ran out of headroom at 1.71 V and 125 °C, while ff reached 2274 MHz, which the divider must follow.
     - serious
     - The V-to-I is a low-threshold nfet of w=40 with a w=40 mirror, and the band switches are w=4. Spans are 1.86 to 2.32 and steps 1.22 to 1.29 at every corner, the ss top is 1134 MHz and the ff bottom 504 MHz.
     - ring bench rows range_low, range_high and band_overlap at tt, ss and ff.
   * - F4
     - d(ln f)/dvctrl varied about 2:1 over 0.4 to 1.35 V, so the trim's two-point secant misjudged the gain at the lock voltage.
     - moderate
     - The model fits each band's measured tuning at the corner, and the model bench takes bandwidth and phase margin at each ratio's lock voltage with the local slope. The controller scales the trim target by a seven-entry table from the typical tuning shape (R11). The ring's local slope still falls to 0.29 of the secant near 1.3 V, against the 0.8 that R11 asked for.
     - model bench rows bandwidth_low, bandwidth_high and phase_margin, taken at each ratio's lock voltage with the local slope.
   * - F5
     - The sign-off stage took 15 minutes quiet and 34 minutes with other simulations sharing the machine, with one bench, while this stage adds ten more benches, mismatch samples and a fault.
     - moderate
     - The loop bench sizes its transistor run from the model's settling at the corner (twice it plus eleven cycles, about 1 µs in place of 2 µs). Block benches batch their points in one ngspice deck with a .control loop. Each bench's minutes at each corner are recorded in the README from the CI run.
     - CI time and each bench's minutes recorded in the README.
   * - F6
     - The window trips followed a vref that moved from 1.242 V at ss to 1.305 V at ff, so vc_high sat about 10 mV inside its 1.34 V limit at ff before any random offset.
     - moderate
     - vref now comes from a ΔVbe bandgap (1:24 pnp pair) that depends only on resistor ratios and Vbe. It reads 1.203, 1.199 and 1.198 V at tt, ss and ff, and moves under 0.6% from −40 to 125 °C. The comparator's loads went to l=2 for matching.
     - window bench rows window_low and window_high at tt, ss and ff. A 20-sample fixed-seed mismatch run at tt, outside CI, gave vc_high from 1.285 to 1.313 V and vc_low from 0.447 to 0.466 V.
   * - R9
     - The forcing ladder hung from vdd, so at ss it forced 0.570 and 1.045 V while the estimate assumed 0.6 and 1.1 V, and the only band that reached 1050 MHz was rejected.
     - serious
     - chril_filter buffers vref and hangs a 12-unit ladder of 700 Ω from it, enabled only while forcing, with taps at 1/2 and 11/12 of vref. The pump's reference is 6/11 of vref across the replica of R, so Ip·R is 73.1, 72.6 and 73.5 mV at tt, ss and ff.
     - `make filter CORNER=…` gives forced points of 0.601/1.102, 0.600/1.098 and 0.599/1.098 V at tt, ss and ff through at most 2.65 kΩ. The model bench calibrates every ratio at tt, ss and ff with no calibration_failed, and the logic bench does so on the tt, ss and ff tuning tables.
   * - R10
     - The end bands were aimed only 5% beyond the targets, while the ring may move 10% of either sign over temperature, so a band chosen hot at ss no longer reached 1050 MHz cold, and the end ratios locked inside the worst window trips.
     - serious
     - The end bands were re-sized (ss top 1134 MHz at 1.35 V, ff bottom 504 MHz at 0.4 V), and the compensated offset holds the drift within 10% at every corner. The drift keeps two signs (ring faster hot at ss, slower hot at ff), which the plan asked to avoid.
     - ring bench prints the signed drift; tempends rows temperature_ends_low and temperature_ends_high; window rows; divider rows at ff.
   * - R11
     - The gain trim takes the secant between the forced points, which lies in the steep middle of a tuning curve that is flatter near its ends, so the ss bandwidth fell below 1.5 MHz and the ff phase margin below 50°.
     - serious
     - The controller scales the trim target by a seven-entry table (125 mV bins from 0.45 V) of the typical ring's secant over its local slope, clamped at about 2. The ring itself is not yet log-linear within ±20% (its local slope falls to 0.29 of the secant near 1.3 V), which stays open.
     - model bench rows at every ratio and corner, also printed with the code one step low at ff N = 12 and ss N = 21; logic bench case trim_gain at tt, ss and ff.
   * - R12
     - buffer_enable rose only after four 32-cycle lock windows, so clk_out returned at least 2.62 µs after a standby exit.
     - moderate
     - On an exit with no drift pending, buffer_enable rises a fixed count (BUFFER_DELAY) of reference cycles after the pump is enabled.
     - relock bench prints clk_out's return; logic bench case standby_buffer_return.
   * - R13
     - Standby leakage was planned at the corner's own temperature (−40 °C at ff), and the vctrl side was not counted.
     - moderate
     - The relock row runs at 125 °C with each corner's process and supply, and the droop deck parks all of chril_analog with every off switch that touches C1 or vctrl.
     - relock bench at tt, ss and ff: C1 droop under 1.2 mV and vctrl-side droop under 25 mV over 100 µs.
   * - R14
     - The lock-edge search at 12 bias points with about 7 bisection runs an edge came to about 30 minutes a corner, and 4 core-hours with the mismatch samples.
     - moderate
     - The search tests ±15% first and halves down to the 5% limit on the grid of a three-probe search, so an edge that locks at 15% takes one probe, and an edge below the limit takes one probe more. Each round of probes is one ngspice deck with a .control loop. The inject source is a tanh of a sine with the pulse's mid-swing slope, so that its corners set no breakpoints, and the ring round's steps follow the run's own ring speed.
     - divider bench minutes recorded in the README.
   * - D1
     - The first drawing of the divide-by-3 put each gate's pmos and nmos halves about 20 µm apart and carried 779 fF of wiring. The trigger-to-switch delay grew from 0.27 to 0.9 ns and the extracted divider divided by 6 at band 3 and tt.
     - serious
     - Gates drawn in small interleaved groups with their crossings beside them, 442 fF of wiring (52 fF on cd), state and switch inverters twice as wide, the delay pair at minimum length, and Cd's fixed part trimmed for the drawn load on cd.
     - divide3 bench (divider_lock_drawn) in ``signoff/chril_divide3.toml`` at tt, ss and ff; divider bench on the extracted divider in ``signoff/chril.toml``.
   * - D2
     - Centred only on band 0 at 0.4 V and band 3 at 1.35 V, the drawn divider kept 8.75% there at ff but only 1.25% at band 0 and 1.35 V, because the ring's band steps shrink faster with vctrl than the divider's.
     - serious
     - Every band unit and its kick and step shares cut to 0.78 of their area, and Cd's fixed part set to w=l=7.3 µm to re-centre band 3 at 1.35 V.
     - divider bench, all twelve points at tt, ss and ff on the extracted layout, and its five mismatch samples at tt.
   * - D3
     - At ss the drawn divider's latency from a ring edge to out3 is 1.10 ns, longer than the ring's 0.95 ns period at 1050 MHz. The model's divide-by-3 flop, which carried the latency as its clock delay, then dropped ring edges, and the model loop at ss never locked.
     - serious
     - The flops switch 10 ps after the ring edge and the latency is a line of four buffers on out3, each shorter than out3's low time.
     - loop, model, relock and ramp benches at ss.
   * - D4
     - At ss and 0.4 V the ring starts about 10 ns after enable, and the lock-edge search took its frequency from edges that included the slow first periods, or found too few edges in band 2 and 3.
     - moderate
     - Longer ring records, and the first two edges after start-up are left out.
     - tests/test_lockedge.py (a late start with long first periods); divider bench at ss.
   * - D5
     - The model held one temperature, while the ring moves up to 9% from −40 to 125 °C, so tracking of a temperature change in lock, and whether it trips the drift detector, was never shown.
     - moderate
     - The ramp bench fits the ring at −40, 27 and 125 °C and the divider latencies at each, carries temperature as a node, and ramps the whole range in 20 µs in lock at N = 21 and N = 12 with the controller in the loop. At twice that rate the ss error at N = 12 grew from 412 to 803 ps, because code 1 gives that ratio its lowest loop gain.
     - ramp bench (temperature_ramp) at tt, ss and ff.

   * - D6
     - At the crossings the tempends bench failed at ff and 125 °C (its 600 MHz search at −40 °C stopped 0.21% from the target against a 0.2% tolerance), and the pump's up/down mismatch at ff, 125 °C and 1.71 V reached 3.54% against the 3% target, with the sinks near triode under the shared cascode.
     - moderate
     - The tempends search steps by a parabola in ln f and runs in rounds, and at ff_hot it now finds 0.519 and 0.920 V. The pump's figure is its DC read, which rails the dummy node so that the idle output switch leaks 1.6 µA into vctrl; its node currents give 1.39%, and the state does not occur in the loop (design notes, Mismatch read with the dummy railed). The read stays open in ``signoff/pending``. The spur at that crossing is −84.3 dBc against −32 dBc.
     - ``make crossings`` (tempends and pump at ff_hot), not run by CI.
   * - D7
     - An open band unit's bottom plate floated behind its off switch and kept the charge that standby or a band change left on it. Stage 1 parks at vdd, so after every standby exit its open units started charged and the ring crept up by 0.6 to 1% over microseconds, which neither the tuning tables nor the model benches carry, and a plate started uncharged rested about 1.3% faster than one pumped up from below ground (tt, band 3 at 0.9 V), so the ring had no single speed at a given band and vctrl.
     - serious
     - Every unit's plate is tied to its stage by a minimum nfet while the unit is open, as in the divide-by-3. The band switches are folded about their drain and the fixed MIM is 1 µm square, which keeps the tt tuning within 0.9% of the readings the divider was centred on, and the divide-by-3's fixed part went from 7.3 to 7.5 µm square for the ties' tilt over corners. The loop decks' ``.ic`` on the plates is gone.
     - ring bench rows at tt, ss and ff; divider and divide3 benches at tt, ss and ff on the extracted divider, and divide3 at the crossings; ring records after enable in band 3 at 0.9 V, flat within 0.01 MHz from 20 to 600 ns at tt and from 20 ns to 2.9 µs at 125 °C (run outside CI, Ring notes).
   * - T1
     - The logic bench's trim_gain_ss case gave 1.43 times the nominal Ip·Kvco/N at N = 12 against the bench's ±30%, so logic_bench failed and the planted fault logic_trim_reversed could not be judged. The trim table's 125 mV bins put the ss estimate of 0.954 V into a bin whose entry suits estimates near 1.05 V, and the entries held an earlier ring's shape.
     - serious
     - The table has 28 bins of 31.25 mV from 0.45 V with 9-bit entries, generated from the tt tuning table alone by ``python3 -m chril.calibration`` (each bin's mean of 4g over the local slope of ln f at the true lock point, over every band and lock frequency whose estimate falls in it). The target is 755/1024, so that (1 + code)·λ aims at 2.95 /V, the nominal that the bench judges. The benches' Python copy of the rule applies the same table. The ss and ff tables are not used by the table.
     - logic bench trim_gain cases at tt, ss and ff (0.81 to 1.19, 0.88 to 1.19 and 0.78 to 1.13 times nominal), the fault logic_trim_reversed (five failures against none), the model bench's bandwidth and phase-margin rows at tt, ss and ff, and ``tests/test_calibration.py``, which also holds the controller's parameter to the generator's output.
   * - T2
     - The loop bench read static_phase_error and the last-ten error from a tail that still moved by 0.5 to 1.0 ps a cycle. At ss a run held to 0.1 ps a cycle rested at 24.3 ps where the bench read 2.8 ps.
     - moderate
     - The transistor record is a fixed count of reference cycles with no stop rule in the deck (130 at first, now set by corner, W4), and the bench fails unless its last ten errors move less than 0.1 ps a cycle. A fit of the tail's decay was tried and refused by its own residual limit, because the tail creeps in steps and pauses (design notes, Static error read at rest).
     - loop bench at tt, ss and ff (tail_drift_ps_per_cycle under 0.1), ``tests/test_loop.py`` (a tail creeping 0.2 ps a cycle either way fails, the record holds its 130 cycles).
   * - T3
     - ``doc/lock_transient.png`` came from the schematic divide-by-3 before it was drawn.
     - minor
     - The plot is made by ``doc/plots.py`` from the loop bench's records at tt and ss, which run the extracted divider.
     - ``RUN=build/signoff/chril make plots`` after a CI run. The committed plot comes from the CI run of 34bc27f, which the README names.
   * - T4
     - The pump, loop and model modules imported each other in a circle, the model module both fitted the blocks and ran the model, and the band rule and the trim had three and two copies (the tempends bench and the relock bench kept their own).
     - minor
     - The controller's rules that benches share (ladder, band rule, lock-voltage estimate, gain trim) are in ``chril/calibration.py``, the block fits in ``chril/fitting.py`` and the model's runs in ``chril/model.py``, and no module imports one that imports it back. The relock bench had scaled its ladder with vdd, while the filter's ladder comes from vref and the model forces 0.6 and 1.1 V, so its estimate was off at ss and ff. It now uses the fixed ladder.
     - the full pytest run, ``tests/test_imports.py`` (no import cycle), and the relock bench at tt, ss and ff.
   * - T5
     - signoff starts a configuration's runs in the order of its rows, so the transistor loop, the longest run, started 26 to 28 minutes into the spec stage and CI took 70 minutes.
     - serious
     - The locked limits list the loop's rows first. CI took 15.5 to 16.9 minutes on three fresh clones on a quiet 8-core machine, and 24.9 minutes on a fresh clone of 34bc27f once the loop's record was fixed at 130 cycles (T2), with the loop at ff the last run to end. The wait in ``.ci/run`` still starts the drawn divider's configuration only once the long one starts its last bench, so that its runs do not hold back the long configuration's benches.
     - ``.ci/run`` on a fresh clone, its stage times in the README.
   * - V1
     - With (1 + code) at 2 or 3 the code's step alone spans 0.80 to 1.20 times nominal, so a shape error above about 8% breaks the ±30% budget. A ring halfway between the tt and ss tables (a blend of the tables, not a simulation) reached 1.31 times nominal at N = 15.
     - moderate
     - Not taken. A finer step needs a 4-bit code, and the specification fixes a 3-bit binary code. A correction by c₁/c₀ as well as the estimate (a line in g for each bin, fitted to the tt, ss and ff tables in a scratch script, not kept) left the shape error over estimates from 0.5 to 1.1 V at −44 to +27% on the four crossing corners' tables, against −55 to +36% for the table from tt alone, the worst at ss and −40 °C below 0.55 V. The local slope read from tables in 100 mV steps also jumps at every point.
     - logic bench at tt, ss and ff only. Corners between them are not judged.
   * - V2
     - A ring 6% slower than the ss table needs more than code 7 at N = 21 (0.72 times nominal, 0.54 at 8% slower).
     - moderate
     - Not taken. At ss the 1050 MHz point uses code 6 of 7, and more headroom needs the top band or the pump's top current raised.
     - Open. The drawn ring is centred with margin at both ends for this (design notes, Ring centred on its extraction), and the calibrations at the crossings on its extraction are open under crossings_drawn_ring in ``signoff/pending``.
   * - V3
     - The review found bandwidth undefined, and by the unity-gain reading half the cases would fail.
     - minor
     - None needed. The limits define it as the closed-loop −3 dB bandwidth, which the model bench computes.
     - model bench bandwidth rows
   * - V4
     - A half-period sampling delay in a linear estimate takes the phase margin to 48.9° at 1.3 times nominal. The model bench's phase margin (52.5 to 56.6° at tt, ss and ff) was the continuous-time loop's from the block fits, with no sampling, no ring pole and no divider latency.
     - moderate
     - The rows are taken on the loop sampled at the reference, the impulse-invariant transform of the charge-pump loop with the ring's pole and the latencies inside it (``model/linear.py``). The sampling costs 0.5° on the plan loop, not the 5.6° of half a period, because each charge packet lands on C2 at once (design notes, Sampling at the reference). With the other blocks' load on vctrl added to C2 the least margin was 50.7° at ff, N = 18, and with C2's MIM trimmed for that load it is 51.3° there in the CI run of 0aed47e (53.9 and 54.1° least at tt and ss).
     - ``tests/test_linear.py`` (continuous figures far above the crossover, 360·f_c·τ for a delay, the ring pole's phase, a time-domain run of real-width charge pulses, garbled inputs), ``tests/test_model.py``, and the model bench at tt, ss and ff in CI.
   * - V5
     - An estimate above about 1.18 V means a true lock beyond the window's 1.29 V trip, and an ss ring 10% slow is accepted at 1.208 V with 0.46 times nominal gain.
     - moderate
     - Not taken, because it changes the band acceptance that the logic bench and the loop benches mirror.
     - Open. The drawn ring is centred with margin at both ends for this (design notes, Ring centred on its extraction), and the calibrations at the crossings on its extraction are open under crossings_drawn_ring in ``signoff/pending``.
   * - V6
     - The ff ring flattens below 0.45 V, and a ring 14% faster than the ff table gives 0.69 times nominal at N = 12. On a tuning table measured at ff, 125 °C and 1.71 V (a scratch run of the tables' measurement, not kept), the 600 MHz estimate of band 0 is 0.4496 V, just under the 0.45 V acceptance, although the ring locks there at 0.517 V, so calibration at N = 12 would fail at that crossing.
     - serious
     - Not taken. The estimate reads low at hot corners and high at ff and −40 °C (0.42 to 0.445 V true lock for a 0.45 V estimate), so no single acceptance edge suits both. Listed under crossings in ``signoff/pending``.
     - Open. The drawn ring is centred with margin at both ends for this (design notes, Ring centred on its extraction), and the calibrations at the crossings on its extraction are open under crossings_drawn_ring in ``signoff/pending``.
   * - V7
     - The estimate window, centre and bin edges are not integers in the estimate's units, and the word widths were not stated.
     - minor
     - The controller adds 307 to the estimate and takes bits 10 to 6 as the bin, clamped to 27. The target fits 12 bits and the product 14.
     - logic bench calibration_estimates cases
   * - V8
     - The nominal loop gain used 2.95 /V but the target 751/1024 gave 2.934 /V, and the table's sampling was not stated.
     - minor
     - The target is 755/1024, and the table comes from its generator, whose output a test compares with the controller's parameter.
     - ``tests/test_calibration.py``
   * - L1
     - The transistor loop bench presets pump code 4 at every corner, while the controller's trim picks code 3, 6 and 1 for N = 21 at tt, ss and ff (model bench). The transistor lock, settling and static-error figures are therefore those of a loop with 1.25, 0.71 and 2.5 times the trimmed pump current at tt, ss and ff, and the trimmed loop at 1050 MHz is shown only by the model.
     - moderate
     - The loop bench takes the code by the controller's rule from its own ladder counts, as the pump and noise benches do, prints it, and presets the transistor deck and the model with it. Its records are sized by corner so that the error is at rest at every corner, ff with code 1 included (W4).
     - The loop bench at tt, ss and ff in CI (codes 3, 6 and 1 in the CI run of 0aed47e), and ``tests/test_loop.py``.
   * - W1
     - The divide3 bench biased the drawn divider from ip/chril_ring.spice itself, and ``make tables`` measured the same schematic for the tuning and trim tables, so once the ring was drawn divider_lock and divider_lock_drawn would judge one Cd against two rings, and the trim table would describe a ring that is not in the loop.
     - serious
     - Every configuration that holds the ring (``signoff/chril.toml``, ``signoff/chril_divide3.toml``, ``signoff/chril_ring.toml``, ``model/chril_tables.toml`` and the crossing configurations) lists it with its layout, so signoff hands each bench its extraction. Runs outside signoff (``make bench-NAME``, ``make power-blocks``, ``make swap``) take the drawn cells from ``build/extracted`` after ``make extract``. Each tuning table names the ring netlist that made it with its md5s, and the trim table in the controller copies that line.
     - The ring, divider, divide3 and ring_drawn benches in CI; ``make tables`` on the netlists of commit bd0909b, whose tables and trim table are committed; ``tests/test_tables.py``, ``tests/test_calibration.py`` and ``tests/test_bench.py`` (a drawn leaf's netlist outside signoff is its extraction).
   * - W2
     - Sixteen times the area on the ring's stage copies would add 20 to 40 fF of drain charge on top_k and foot_k and shift the divider's mirrors against the ring's copies.
     - serious
     - XMrefn, XMrefc and XMrefp alone are each four chains of four of the copies' L = 0.5 µm units, so their gate area is sixteen times a copy unit's at the same W/L, and the copies and the divider's mirrors keep their sizes. The ring_drawn bench reads each stage's pull-down and pull-up over the reference chains with the stage nodes held, from vctrl 0.40 to 1.35 V: down 2.04 to 2.33, 2.02 to 2.40 and 2.02 to 2.29, up 1.80 to 2.27, 1.78 to 2.25 and 1.82 to 2.29 at tt, ss and ff against a drawn ratio of 2 (signoff sim of commit f7e8f64). The jitter estimate at ss on the extracted ring is 11.1 ps against the 15 ps row (noise bench, signoff sim of commit acd1e86), led by the stage copies (7.0 ps), the reference (5.0 ps) and the V-to-I (4.9 ps), with 9.2 ps from the white parts alone, so the 7.5 ps that the change aimed at is not met and stands in ``signoff/pending`` (jitter_aim). That run's lock point was read from ladder records inside the ring's settling (965 MHz in place of 1050), and a scratch run at the settled lock point read 11.4 ps.
     - The noise bench at ss and the ring_drawn bench at tt, ss and ff in CI.
   * - W3
     - Sixteen times the area on the ring's stage copies would lower the bias poles to 22 to 72 MHz (lag 4 to 7 ns), and no row would see it, because the phase margin left out the ring's fitted pole and the ramp bench's lag grid ended at 5 ns and failed there.
     - serious
     - The phase margin and bandwidth now include the ring's fitted pole (V4). The ramp bench's lag grid keeps its earlier points and runs from 49 ps to 51 ns, and a lag at either end of it fails. The ring_drawn bench runs the AC of bias_p and bias_n from vctrl on the extraction at 0.4, 0.875 and 1.35 V. With the reference's L of 2 µm the poles stay under the 100 MHz budget: bias_p 38.4 to 77.5 MHz and bias_n 62.3 to 111.2 MHz at ss (signoff sim of commit f7e8f64), and the single-unit reference read 77.8 MHz for bias_p at ss and 0.4 V on the schematic as well (design notes, Bias poles of the enlarged reference). Not met; listed as bias_poles in ``signoff/pending``.
     - ``tests/test_model.py`` (lags of 6 and 30 ns found, a lag past either end of a grid refused), ``tests/test_ring_drawn.py`` (a pole read from a known one- and two-pole response), the model and ramp benches and the ring_drawn bench in CI.
   * - W4
     - The loop bench's ff run took 26.7 minutes, and the drawn ring adds devices. Past 30 minutes the specification's two-run form would serve, but neither of its runs compares model and transistors on settling, so model_agreement would lose its figure.
     - moderate
     - One transistor step response stays at every corner. Its record is a fixed count of reference cycles by corner, 105, 140 and 90 at tt, ss and ff, from 160-cycle records that came to rest after 87, 124 and 71 cycles at 6.6 to 8.0 s of one core a cycle, and the rest rule stays. The model's own error wanders by about 2 ps and never meets the rest rule, and the transistors came to rest 2.0 to 3.4 times their settling, so no single factor on the model's settling fits every corner. The deck uses KLU, which gave the same fb edges within 0.001 ps in 13% less time.
     - ``.ci/run`` on a fresh clone of 0aed47e, 27.7 minutes with the bench minutes in the README, and the bench's printed record cycles and processor minutes.
   * - W5
     - At the ss process the ring ran slower cold than hot at its top (1141.4 against 1159.2 MHz at 1.35 V), so a ring centred for exactly 5% at ss would read about 3.4% at ss and −40 °C.
     - moderate
     - The drawn ring is centred with its top at ss well above 5%: ring_span_drawn read 15.2% at ss (band 3 at 1.30 V, 1209.9 MHz, read after the ring settles, CI run of commit cfa667d), and a scratch run of the ring deck on the extraction of commit f7e8f64, whose read still fell inside the ring's settling, gave 1192.4 MHz at ss and −40 °C, 13.6% over 1050 MHz. ``make crossings`` carries ring_span_drawn in its table through ``crossings/chril_ring_crossings.toml``, but has not been run on the drawn ring yet.
     - The ring_drawn bench at tt, ss and ff in CI; the crossing run is open (crossings_drawn_ring in ``signoff/pending``).
   * - Y1
     - At ff and N = 12 only code 1 meets both the margin and the bandwidth rows (code 0 gives 49.1°, code 2 4.65 MHz), and the controller picks it by 3.7% of the measured spread, so a ring 3.7% steeper than the ff table there would take code 0. Code 0 also fails the margin at ff, N = 15, 18 and 21 and at tt, N = 15. At ff and N = 18 the typical-shape table's entry is 11% below the ff ring's own, so the trim picks code 1 (51.3°) where its aim asks for code 2.
     - moderate
     - Not taken. The reviewer proposes choosing the code nearest in ratio (boundary at √(k(k + 1)), 1.414 between codes 0 and 1), which widens the ff, N = 12 decision to 10%; it changes the controller's trim rule, its mirror in ``chril/calibration.py``, the logic bench's cases and the flow, and is left for a change of its own.
     - open
   * - Y2
     - The divide-by-3 latency is read from the last ring edge before each out3 edge, so at ff it reads 34 ps, modulo a ring period of about 0.47 ns. With 0.47 to 0.74 ns more delay the sampled margin at ff falls by 0.2° (51.3 to 51.05 to 51.15° at N = 18), and the model's divide-by-3 delay at ff is short by the same.
     - minor
     - Not taken. An injection-locked divider's edge has no one ring edge that causes it, so the latency is defined only up to whole ring periods, and the 0.2° is recorded here.
     - open
   * - Y3
     - The noise bench shaped its sources with the continuous loop and the MIM C2 alone, 57.4° at ss and N = 21 against the judged 54.4°, which reads the ring-type shares 3.3 to 3.7% low.
     - minor
     - The noise bench takes the sampled loop with the ring's pole, the dividers' latencies and the other blocks' load on vctrl, below half the reference, and the continuous loop with the same lags above it. The estimate at ss went from 11.48 to 11.66 ps.
     - ``tests/test_noise.py``, the noise bench at ss in CI.
   * - Z1
     - Kicked by inject's level, the divide-by-3 slipped on ring_out (42% high) in band 3, and read 1.25% at band 0, 0.4 V at ff, 1.89 V, 125 °C.
     - serious
     - Kicked by a short pulse from each rising input edge alone, its polarity latched from the threshold inverter's decision.
     - divide3_ring and divider crossing rows.
   * - Z2
     - The retimed divide-by-3 stood still once its input stopped: a one-flop synchronous divider, not the named injection-locked oscillator.
     - serious
     - Runs free below a third of the ring, and a pulse from each rising input edge kicks it.
     - divide3_free row.
   * - Z3
     - At ss, 1.71 V, −40 °C the divide-by-3 ran free at 0.77 of a third of the ring and slipped on ring_out.
     - serious
     - Low-Vt threshold pfet; kick share 0.47 (band 3) to 0.57 (band 0); lock judged by out3's phase.
     - divide3_ring and divider ss_cold rows.
   * - Z4
     - At ff, −40 °C the divide-by-3 halved the ring in band 3 at 1.1 V; smaller kicks cost band 3's edges at ff, 125 °C.
     - serious
     - Kick polarity latched from trigger_fb, the keeper inverter's output.
     - divide3_ring; crossings.
   * - Z5
     - At ff, 125 °C, 1.71 V the divide-by-3 halved the ring in band 3 at 0.875 V; trigger_fb lagged state_b.
     - serious
     - None kept: keeper 4/2 held it but cost the tt loop's rest.
     - Ring-drive crossings; open.
