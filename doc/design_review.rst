Design review
=============

The plan was reviewed before design work against the specification and its limits, by working concrete cases through it by hand. A second reading of the plan later added the cases S1 to S5. Each finding below keeps its failing case, its severity, the fix taken and the test or run that covers it. A covering test marked pending is not built yet and stands in ``signoff/pending``.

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
     - The loop bench applies this rule to the measured ring at each corner before it closes the loop (band 2 at tt, band 3 at ss, band 1 at ff for N = 21). Logic bench cases at ss and ff and the ring range rows are pending.
   * - R2
     - The gain trim held Ip·Kvco/N but not R, C or Ip, which all move over corners. With the trim error the ss loop reached 4.6 to 5.5 MHz bandwidth and the ff loop 47 to 49° phase margin.
     - serious
     - Ip is a fraction of vdd across a res_high_po replica of the filter R, so Ip·R holds over corner, temperature and supply. The trim estimates Kvco/N from (c₁ − c₀)/(c₁ + c₀). The filter is 9.1 kΩ, 36 pF and 3.6 pF.
     - chril_bias makes ib_pump this way. The model bench's bandwidth and phase-margin rows with the code one step off are pending.
   * - R3
     - The ring's temperature budget allowed a 17% change from cold to hot, which moved vctrl by 0.27 V and pushed a band chosen hot out of range cold.
     - serious
     - At most 10% from −40 to 125 °C at fixed band and vctrl, at every process and supply corner, with compensated offset and V-to-I currents.
     - Ring bench row ring_temperature_drift and the tempends bench, both pending.
   * - R4
     - A drift request recalibrated all four ratios at the next standby exit (about 228 µs against the 2 µs relock), and drift could trip in normal service.
     - serious
     - Drift trips lie outside the normal excursion. A drift calibration measures only the current band and its neighbour for the selected ratio, and other ratios are marked.
     - Relock bench and logic bench case, both pending.
   * - R5
     - Window thresholds from a ladder on vdd moved vc_high to 1.235 V at 1.71 V and 1.365 V at 1.89 V.
     - serious
     - Thresholds come from the bias's vref, which is flat over temperature and supply.
     - Window rows at every corner, pending. See also S5.
   * - R6
     - With one enable the pump ran during forcing, and the free-running detector pushed current into the ladder, so the trim chose code 7 in place of 4.
     - serious
     - Separate pump_enable and ring_enable and a pfd_reset. The pump is off and the detector in reset whenever vctrl is forced.
     - chril_analog has the separate enables. The logic bench assertion over every forcing window is pending.
   * - R7
     - The ring's offset current reached the ring unfiltered, so bias noise alone gave 16 to 18 ps of jitter at ss against 15 ps.
     - serious
     - The offset current is filtered below 250 kHz. The filter sits on the offset branch only (see S1).
     - Noise bench with and without the filter, pending.
   * - R8
     - A ±15% lock range with ±10% tracking left a 3.5% margin against the 5% row, and small mirror copies had σ ≈ 4.3%.
     - serious
     - Lock range of at least ±22%, tracking within ±5%, mirror copies sized for σ ≤ 1.5%, and the divider runs to 1.05 times each corner's ring top.
     - Divider bench rows and mismatch samples, pending.
   * - S1
     - The 250 kHz filter on the starving gate is inside the loop, because vctrl reaches the ring only through that gate. A pole at 250 kHz under a 1.56 MHz crossover costs about 80° of phase, so the loop has no phase margin left and oscillates. A ring model fitted only to static tuning leaves the pole out.
     - serious
     - The filter acts on the ib_ring offset branch only, before it is summed with the V-to-I current, and that node stays biased in standby. The starving gate follows vctrl with no added pole.
     - chril_ring is built this way and the transistor loop bench locks at tt, ss and ff. Measuring the vctrl-to-frequency pole for the model is pending.
   * - S2
     - The buffer could only follow ring_enable, which is high through calibration, so the tile saw a clock of about 1390 MHz at tt and 1810 MHz at ff for over 5 µs.
     - serious
     - chril_analog has a separate buffer_enable, and chril_buffer gates its input glitch-free with a latch that is transparent while the input is low. The controller must hold buffer_enable low through calibration and forcing and until the loop has settled.
     - Buffer bench (enable toggled at arbitrary times, shortest high pulse). The controller rule and its logic bench case are pending.
   * - S3
     - In an end band at ff, 125 °C and 600 MHz the loop locks legally near 0.41 V, below the vc_low trip, so drift is set after every relock and every standby exit recalibrates.
     - moderate
     - After a drift calibration that keeps the band, drift is re-armed for that ratio only once the comparator has cleared in lock there, and the estimate limits cover 0.4 to 1.35 V.
     - Logic not built; the rule stands with the logic in ``signoff/pending``.
   * - S4
     - The first calibration could count before the bias had started, so the slowest band's count was low and the trim kept code 0 in place of 4, with about 38° of phase margin at 600 MHz until the next calibration.
     - serious
     - The start-up sequencer waits after reset for the worst-case bias and ring-bias settling before the first count, and rst_n may be released only once vdd is in range.
     - Logic not built; the rule stands with the logic in ``signoff/pending``. The bias start-up time is measured by the bias bench.
   * - S5
     - A resistor ladder on a 1.2 V vref cannot make the 1.29 V vc_high threshold, and a bandgap-type reference raised to 1.3 V is no longer flat over temperature.
     - serious
     - chril_window raises vref to about 1.35 V with a transistor amplifier whose feedback ladder supplies both thresholds, with its headroom checked at 1.71 V and its offset counted in the ±30 mV.
     - Window bench at tt. The window rows at every corner are pending.
