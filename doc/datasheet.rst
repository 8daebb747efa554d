CHRIL clock generator
=====================

CHRIL is an integer-N charge-pump PLL for SKY130 that makes 600, 750, 900 and 1050 MHz from a 50 MHz reference, at 1.8 V ±5% from −40 to 125 °C. A tri-state NAND phase-frequency detector drives a current-steering charge pump with a 3-bit binary current code into a second-order passive filter. The filter voltage (vctrl) sets the starving current of a three-stage current-starved ring with a thermometer-coded switched-capacitor band bank. The ring is divided by 3 in a relaxation injection-locked divider: its capacitor, a scaled replica of the ring's band bank, ramps on mirrors of the ring's starving current, so that it runs free a little under a third of the ring over band, vctrl and corner, and a short pulse from each rising input edge kicks the capacitor toward the threshold that it is heading for, so that its lock does not depend on the ring's duty cycle. A TSPC counter then divides by 4 to 7. The ring also drives a CMOS output buffer into 0.5 pF. A SystemVerilog controller, clocked by the reference, calibrates the band and pump code of every ratio, hops between ratios, parks the loop in standby and watches lock and drift.

Block diagram
-------------

::

    ref 50 MHz ──► PFD ──up/dn──► pump ──► vctrl ──► V-to-I + ring + band bank ──┬──► buffer ──► clk_out (0.5 pF)
                    ▲              ▲ code   │ R, C1, C2       │ bias_p/bias_n     │
                    │ fb           │        │ force 0.6/1.1 V ▼                   │ ring_out
                    └── TSPC ÷M ◄──┼── relaxation ÷3 ◄──────── (replica bank) ◄──┘
                          ▲ m_sel  │        ▲ hold
    window comparator ──vc_low/vc_high──► controller ──► band, code, m_sel, hold, enables, c1_connect, force_lo/hi

.. list-table:: Ratios
   :header-rows: 1

   * - N
     - M
     - clk_out
     - Divide-by-3 output
   * - 12
     - 4
     - 600 MHz
     - 200 MHz
   * - 15
     - 5
     - 750 MHz
     - 250 MHz
   * - 18
     - 6
     - 900 MHz
     - 300 MHz
   * - 21
     - 7
     - 1050 MHz
     - 350 MHz

The blocks are hand-written SPICE subcircuits in ``ip/``, one a file, and the controller is ``rtl/chril_control.sv``.

.. list-table:: Blocks
   :header-rows: 1

   * - Block
     - Circuit
   * - Bias (``chril_bias``)
     - Beta-multiplier with start-up, bandgap vref, the pump's unit current from vref across a replica of the filter resistor, and the ring's PTAT offset current.
   * - Detector (``chril_pfd``)
     - Tri-state NAND phase-frequency detector with a delay in its reset.
   * - Pump (``chril_pump``)
     - Cascoded current-steering pump with a buffered dummy branch, 3-bit binary code, unit current set so that Ip·R holds over corner and supply.
   * - Filter (``chril_filter``)
     - R, C1 and C2 in res_high_po and cap_mim_m3_1 with C1/C2 near 10, the standby switch on C1 and the forcing ladder for 0.6 and 1.1 V, hung from a buffered copy of vref.
   * - Ring (``chril_ring``)
     - V-to-I, three current-starved stages with a 3-bit thermometer band bank, the 250 kHz filter at the starving gates and a CTAT offset current made in the ring.
   * - Window comparator (``chril_window``)
     - Transistor comparators at 0.46 and 1.29 V on vctrl.
   * - Divide-by-3 (``chril_divide3``)
     - Relaxation injection-locked divider: a Schmitt trigger and an inverter on a capacitor that one mirror charges and two discharge, so the output is high for two injection cycles and low for one. A pulse from each rising injection edge kicks the capacitor toward the next threshold, with its polarity latched from the threshold inverter's decision. Drawn with klayout.db and extracted.
   * - Counter (``chril_counter``)
     - TSPC divide-by-4-to-7.
   * - Buffer (``chril_buffer``)
     - CMOS buffer into 0.5 pF.

Ports
-----

The analog top ``chril_analog`` wires the blocks and is driven by the controller.

.. list-table:: Analog ports
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.8 V ±5%
   * - ref
     - in
     - 50 MHz reference
   * - fb
     - out
     - feedback divider output, to the detector and the controller
   * - clk_out
     - out
     - output clock into 0.5 pF
   * - vctrl
     - out
     - control voltage, for test only
   * - vc_low, vc_high
     - out
     - window comparator, vctrl below 0.46 V or above 1.29 V
   * - band2, band1, band0
     - in
     - thermometer band code
   * - code2, code1, code0
     - in
     - pump current code, Ip = (1 + code) units
   * - m_sel1, m_sel0
     - in
     - counter ratio M − 4
   * - pump_enable, ring_enable, buffer_enable
     - in
     - block enables
   * - pfd_reset, hold
     - in
     - detector reset and divider hold
   * - c1_connect
     - in
     - connects C1 to vctrl, opened in standby
   * - force_lo, force_hi
     - in
     - force vctrl to 0.6 or 1.1 V for calibration

.. list-table:: Controller ports
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - ref, rst_n
     - in
     - reference clock, asynchronous reset, released only once vdd is in range
   * - fb
     - in
     - feedback divider output, counted in its own domain
   * - reg_select[1:0], reg_write, reg_wdata[7:0], reg_rdata[7:0]
     - in/out
     - register access in the ref domain
   * - vc_low, vc_high
     - in
     - window comparator, synchronised
   * - band[2:0], code[2:0], m_sel[1:0]
     - out
     - thermometer band, pump code, M − 4
   * - pump_enable, ring_enable, buffer_enable, pfd_reset, hold, c1_connect, force_lo, force_hi
     - out
     - loop, standby and calibration switches

Registers
---------

.. list-table::
   :header-rows: 1

   * - reg_select
     - Register
     - Bits
   * - 0
     - control
     - 0 standby, 1 recalibrate (reads 1 while waiting), 3:2 ratio, 4 manual
   * - 1
     - band
     - 1:0 band of the selected ratio, written only in manual
   * - 2
     - pump
     - 2:0 pump code of the selected ratio, written only in manual
   * - 3
     - status
     - 0 ready, 1 locked, 2 lost_lock (write 1 to clear), 3 calibration_failed, 4 drift, 5 vc_low, 6 vc_high

Operation
---------

Calibration
   After reset the controller waits 500 reference cycles (10 µs) for the bias and the ring's bias to settle. With the counter at N = 12, the pump off, the detector in reset and C1 connected, each band is forced to 0.6 V and then 1.1 V, and after a 2 µs settling wait fb is counted over 256 reference cycles, giving c₀ and c₁. Calibration ends about 73.5 µs after reset. For each ratio the band whose linear lock-voltage estimate 0.6 + 0.5·(T − c₀)/(c₁ − c₀), with T = 256·N/12, lies nearest 0.875 V between 0.45 and 1.30 V is taken. If there is none, calibration_failed is set for that ratio and its previous band is kept. The pump code is the one for which (1 + code)·(c₁ − c₀)/(c₁ + c₀) lies nearest 755/1024, scaled by a 28-entry table indexed by the estimate in 31.25 mV bins, which holds the typical ring's secant over its local slope at the lock point. The loop then closes with vctrl forced for 1 µs to the ladder point nearer the estimate.

Lock
   Lock is declared when the fb count over 32 reference cycles equals 32 for four windows in a row, and buffer_enable then rises, so the output never shows the ring's free-running or forced frequency. lost_lock is set when a count misses by 2 or more.

Hop
   Writing a new ratio loads that ratio's stored band and code and a new m_sel. When the band changes, vctrl is forced for 1 µs to the ladder point nearer the stored estimate before the loop closes.

Standby
   Standby disables the pump, ring and buffer, opens c1_connect, holds both dividers and resets the detector, with band, code and the charge on C1 kept. At exit the ring and C1 are restored, two reference cycles later the dividers and detector are released on a reference edge, and the pump is enabled on the next edge. With no drift pending, buffer_enable rises 92 reference cycles after the pump is enabled, 1.90 µs after the exit.

Drift recalibration
   When vc_low or vc_high stays asserted for 8 reference cycles while locked, drift is set. The next standby exit measures the current band and its neighbour in the flagged direction for the selected ratio (about 30 µs) before the loop closes, and the other ratios are marked for the same at their next selection.

Manual
   With manual set, the band and pump registers write the selected ratio's band and code directly.

Electrical characteristics
--------------------------

Every row of the specification is listed with its figure at the three corners from the fresh-clone run of ``.ci/run`` on commit eda049d, with an empty HOME and no other simulation running, and the project's own rows on the divide-by-3 at the crossings of supply and temperature follow its specification rows. Those crossing rows and the free-running rate are not part of CI (``make divider-crossings``, ``make divider-free-run``), and their figures come from the signoff sims of those targets on commit 5e600f8, whose circuits eda049d keeps. The transistor loop rows (power, lock, model agreement and static phase error) run with the band and pump code that the controller's rules pick from the bench's own ladder counts (band 2 and 3 and code 3 and 4 for N = 21 at tt and ss). The bandwidth and phase-margin rows are taken on the loop sampled at the reference, with the ring's fitted vctrl pole, the dividers' fitted latencies and the other blocks' load on vctrl. At ff the transistor loop's last twenty errors still moved 0.12 ps a cycle after its 90-cycle record, so the loop rows have no figure there. ring_temperature_drift is missed at tt and ss, and outside CI the divider on the ring's own output at ff, 125 °C, 1.71 V slips at two points in band 3. These stand in ``signoff/pending``. The divide-by-3's lock margin (divider_lock, its mismatch samples and its crossing rows) is read with the divider biased by the running ring and released after the ring has settled, and its input driven from a clean 50% clock (the tanh of a sine with a 50 ps edge's mid-swing slope) through an inverter and a copy of the ring's output driver; the divider bench reads it on a grid of 15, 10 and 5%, so a 10 means at least 10 and under 15%, and counts a probe as locked when out3's phase to the input stays within 0.15 input periods over its last five periods. divider_ring_drive drives and biases the divider from the ring's own output instead. Rows judged at one corner only give that corner. The divide-by-3 in every extracted run is the drawn one.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss
     - ff
     - Source
     - Bench
   * - Frequency range, slowest band at 0.4 V (range_low)
     - ≤ 600 MHz
     - 307.6
     - 230.6
     - 439.7
     - extracted
     - ring
   * - Frequency range, fastest band at 1.35 V (range_high)
     - ≥ 1050 MHz
     - 1606.7
     - 1222.2
     - 2183.6
     - extracted
     - ring
   * - Overlap of adjacent bands (band_overlap)
     - ≥ 40%
     - 58.8
     - 49.2
     - 65.3
     - extracted
     - ring
   * - Divide-by-3 lock margin, every band, vctrl 0.4 to 1.35 V (divider_lock)
     - ≥ 5%
     - 10
     - 5
     - 5
     - extracted
     - divider
   * - The same, 5 mismatch samples (divider_lock_mismatch)
     - ≥ 5%
     - 5 (10, 10, 5, 5, 10)
     - 
     - 
     - extracted
     - divider
   * - Drawn divide-by-3 lock margin (divider_lock_drawn)
     - ≥ 5%
     - 15
     - 13.75
     - 15
     - extracted
     - divide3
   * - Divide-by-3 lock margin at ss, −40 °C, 1.71 and 1.89 V (divider_lock_ss_cold)
     - ≥ 5%
     - 
     - 5 (5 at 1.71 V, 5 at 1.89 V)
     - 
     - extracted, signoff sim of commit 5e600f8 (make divider-crossings, outside CI)
     - divider
   * - The same at ss, 125 °C, 1.89 V (divider_lock_ss_hot_high)
     - ≥ 5%
     - 
     - 10
     - 
     - extracted, signoff sim of commit 5e600f8 (make divider-crossings, outside CI)
     - divider
   * - The same at ff, 125 °C, 1.71 and 1.89 V (divider_lock_ff_hot)
     - ≥ 5%
     - 
     - 
     - 10 (15 at 1.71 V, 10 at 1.89 V)
     - extracted, signoff sim of commit 5e600f8 (make divider-crossings, outside CI)
     - divider
   * - The same at ff, −40 °C, 1.71 V (divider_lock_ff_cold_low)
     - ≥ 5%
     - 
     - 
     - 5
     - extracted, signoff sim of commit 5e600f8 (make divider-crossings, outside CI)
     - divider
   * - Divide-by-3 on the ring's own output, points that slip of every band at vctrl 0.4, 0.875, 1.1, 1.225 and 1.35 V (divider_ring_drive)
     - 0
     - 0
     - 0
     - 0
     - extracted
     - divide3_ring
   * - The same at ss, −40 °C (1.71 and 1.89 V) and 125 °C, 1.89 V, and at ff, 125 °C (1.71 and 1.89 V) and −40 °C, 1.71 V (divider_ring_drive_ss_cold, divider_ring_drive_ss_hot_high, divider_ring_drive_ff_hot, divider_ring_drive_ff_cold_low)
     - 0
     - 
     - 0 at each
     - 2 (missed at 125 °C, 1.71 V: band 3 at 0.875 V divides by two, for about nine out3 periods after release on the bench's deck and in all 74 out3 periods from 60 to 150 ns on a scratch deck released at 25 ns, and at 1.35 V out3 makes no edge); 0 at 125 °C, 1.89 V and at −40 °C, 1.71 V
     - extracted, signoff sims of commit 5e600f8 (ss at 1.71 V, ff at 1.89 V) and of the circuits of commit 926c6a7 (ss at 1.89 V, ff at 1.71 V), outside CI (make divider-crossings)
     - divide3_ring
   * - Divide-by-3 free-running rate with its input stopped, greatest difference from a third of the ring, every band at vctrl 0.4, 0.875 and 1.35 V (divider_free_run)
     - ≤ 20%
     - 15.2
     - 15.7
     - 17.6
     - extracted, signoff sim of commit 5e600f8 (make divider-free-run, outside CI)
     - divide3_free
   * - Lowest locked vctrl, band chosen at the other temperature end (temperature_ends_low)
     - ≥ 0.4 V
     - 0.618
     - 0.563
     - 0.593
     - extracted
     - tempends
   * - Highest locked vctrl, band chosen at the other temperature end (temperature_ends_high)
     - ≤ 1.35 V
     - 1.037
     - 1.130
     - 0.987
     - extracted
     - tempends
   * - Relock after 100 µs of standby at 125 °C (standby_relock)
     - ≤ 2 µs
     - 1.18
     - 1.16
     - 0.78
     - model, droop from extracted
     - relock
   * - Closed-loop −3 dB bandwidth after gain trim, least of four ratios (bandwidth_low)
     - ≥ 1.5 MHz
     - 2.33
     - 2.43
     - 2.07
     - model, sampled loop
     - model
   * - Closed-loop −3 dB bandwidth after gain trim, greatest of four ratios (bandwidth_high)
     - ≤ 4.5 MHz
     - 2.95
     - 2.52
     - 2.57
     - model, sampled loop
     - model
   * - Phase margin after gain trim, least of four ratios (phase_margin)
     - ≥ 50°
     - 53.7
     - 53.1
     - 51.1
     - model, sampled loop
     - model
   * - Integrated jitter, 10 kHz to 25 MHz at 1050 MHz (jitter)
     - ≤ 15 ps rms
     - 
     - 11.12
     - 
     - model estimate
     - noise
   * - Reference spur at 1050 MHz (reference_spur)
     - ≤ −32 dBc
     - −91.2
     - −88.0
     - −100.3
     - extracted
     - pump
   * - The same, 10 mismatch samples (reference_spur_mismatch)
     - ≤ −32 dBc
     - −87.8 (−97.5 to −87.8)
     - 
     - 
     - extracted
     - pump
   * - Power at 1050 MHz into 0.5 pF (power, binding at tt)
     - ≤ 14 mW
     - 6.91
     - 5.94
     - no figure (loop not at rest)
     - extracted
     - loop
   * - Settling to 100 ppm after a hop to an adjacent point (frequency_hop, stretch)
     - ≤ 5 µs
     - 2.60
     - 3.20
     - 2.82
     - model
     - model
   * - Static phase error at rest, no trim (static_phase_error, stretch)
     - ≤ 50 ps
     - 12.5
     - 2.6
     - not measured (loop not at rest)
     - extracted
     - loop
   * - Lock on transistors, last ten cycles (lock_typical, lock_corners)
     - ≤ 100 ps
     - 12.8
     - 2.8
     - missed: not at rest after 90 cycles
     - extracted
     - loop
   * - Model against transistors, settling after a phase step (model_agreement)
     - ≤ 20%
     - 0.0
     - 7.1
     - not measured (loop not at rest)
     - model and extracted
     - loop
   * - Temperature ramp −40 to 125 °C in 20 µs in lock, largest error (temperature_ramp)
     - ≤ 1000 ps
     - 386
     - 362
     - 148
     - model, extracted divider
     - ramp
   * - Ring drift −40 to 125 °C at fixed band and vctrl (ring_temperature_drift)
     - ≤ 10%
     - 12.4 (missed)
     - 14.2 (missed)
     - 8.7
     - extracted
     - ring
   * - Bias current after a 1 µs or 100 µs supply ramp (bias_startup)
     - ≥ 5 µA
     - 10.16
     - 10.62
     - 10.35
     - schematic
     - bias
   * - vc_low trip, falling vctrl (window_low)
     - 0.41 to 0.50 V
     - 0.4570
     - 0.4556
     - 0.4561
     - schematic
     - window
   * - vc_high trip, rising vctrl (window_high)
     - 1.25 to 1.34 V
     - 1.2965
     - 1.2937
     - 1.2904
     - schematic
     - window
   * - Controller bench, failed checks (logic_bench)
     - 0
     - 0
     - 
     - 
     - model
     - logic
   * - Controller outputs unknown after reset (logic_reset)
     - 0
     - 0
     - 
     - 
     - RTL
     - reset
   * - Controller setup slack, slow and fast corners, 5% derate (logic_setup_slack)
     - ≥ 0 ns
     - 1.209
     - 
     - 
     - routed layout
     - flow
   * - Controller hold slack, slow and fast corners, 5% derate (logic_hold_slack)
     - ≥ 0 ns
     - 0.156
     - 
     - 
     - routed layout
     - flow
   * - Controller route violations (logic_route_violations)
     - 0
     - 0
     - 
     - 
     - routed layout
     - flow

Area
----

The divide-by-3 and the ring are drawn, and their areas are the LVS areas from their sign-off runs (``signoff run signoff/chril_divide3.toml --only drc,lvs,pex`` on commit 5ab19bb for the divide-by-3, and ``signoff run signoff/chril_ring.toml`` in the CI run of 06c23bf for the ring). The other blocks are not drawn, so their areas are estimates made by ``python3 -m chril.area``: each block's kit devices are given a footprint (a transistor's width times its length plus 0.9 µm of diffusion, a MIM capacitor with 1 µm at each edge, a resistor with 0.5 µm at each side and 2.5 µm heads, a pnp 10 µm square), and each device then gets the wiring allowance that the divide-by-3's first drawing showed (4,103 µm², 21.7 µm² a device); the present drawing (6,125 µm², with twelve MIMs in taller columns) would give 37.3 µm² a device (``python3 -m chril.area 6125``), and the estimates have not been remade with it. The same estimate gives the ring 6,906 µm², about 0.64 of its drawn area. The filter's MIM capacitors and the controller's routed core set most of the total.

.. list-table::
   :header-rows: 1

   * - Block
     - Area (µm²)
     - Source
   * - Divide-by-3
     - 6,125
     - drawn, LVS area from ``signoff run signoff/chril_divide3.toml``
   * - Bias
     - 15,790
     - estimate
   * - Detector
     - 1,780
     - estimate
   * - Pump
     - 3,400
     - estimate
   * - Filter
     - 25,360
     - estimate
   * - Ring
     - 10,866
     - drawn, LVS area from ``signoff run signoff/chril_ring.toml``
   * - Window comparator
     - 5,470
     - estimate
   * - Counter
     - 2,960
     - estimate
   * - Buffer
     - 810
     - estimate
   * - Controller
     - 63,310
     - routed core at 40% utilisation (27,489 µm² of cells), flow bench in the CI run of ba6e4a2
   * - Total
     - 135,871
     - estimate, with the drawn divider and ring

Power
-----

Each block's supply current was read in the transistor loop locked at 1050 MHz at tt, with the buffer driving 0.5 pF, by ``make power-blocks`` (``benches/power_blocks.sp``, the analog top with one supply pin a block, averaged over the last 200 ns of a 1 µs run, vctrl 0.881 V, band 2, code 4) on commit e994503, run outside CI. That deck holds the divide-by-3 as a schematic without its wiring, so its total is 5.27 mW against 5.37 mW from the loop bench with the extracted divider and the trimmed code 3 (CI run of 0aed47e), and the divider bench gave the extracted divide-by-3 before it was retimed 1.33 mW at 1050 MHz. The present divide-by-3 draws 2.55 mW at tt with its input at 973 MHz (band 1 at 1.35 V, the bench's nearest point to 1050 MHz), and 2.09 and 2.99 mW at 1050 MHz at ss and ff (divider bench, CI run of 5ab19bb).

.. list-table::
   :header-rows: 1

   * - Block
     - Power at 1050 MHz, tt (mW)
     - Source
   * - Output buffer into 0.5 pF
     - 2.44
     - schematic
   * - Divide-by-3
     - 1.24 on an earlier schematic (the present extracted divider: 2.60 at 973 MHz)
     - schematic, e994503 (divider bench, extracted, eda049d)
   * - V-to-I and ring
     - 1.19
     - schematic
   * - Pump
     - 0.13
     - schematic
   * - Bias
     - 0.10
     - schematic
   * - Counter
     - 0.06
     - schematic
   * - Window comparator
     - 0.05
     - schematic
   * - Detector
     - 0.04
     - schematic
   * - Filter and its ladder
     - 0.02
     - schematic
   * - Analog total
     - 5.27 (5.37 with the extracted divider, loop bench)
     - schematic (loop bench, extracted)
   * - Controller
     - 2.66 (slow), 3.87 (fast)
     - vectorless estimate of the routed block, flow bench, fb at 200 MHz

Jitter
------

Random jitter is an estimate, because ngspice has no periodic noise analysis and its devices are silent in transient. The noise bench takes the ring's impulse sensitivity from 24 charge kicks of 1 fC in one transient of the ring with its loads at the locked point, and each source's noise from .noise at the cycle's bias points, flicker included. Each source is shaped by the loop's transfer function at the corner and the sum is integrated from 10 kHz to 25 MHz at 1050 MHz. The loop is the one that the bandwidth and phase-margin rows are taken on. The figures come from the noise bench at ss in the fresh-clone CI run of commit 5644f0d, at band 3 and pump code 4, with the extracted ring and divide-by-3. The loop there has 54.0° and 2.37 MHz.

.. list-table::
   :header-rows: 1

   * - Source
     - Jitter at ss (ps rms, estimate)
     - Of which flicker
   * - Starving copies in the three stages, mostly flicker
     - 7.09
     - 5.07
   * - Starving reference (XMrefn, XMrefc, XMrefp)
     - 4.99
     - 3.66
   * - V-to-I (XMvi, XRvi and its mirror)
     - 4.75
     - 1.58
   * - Rest of the ring stages
     - 3.06
     - 1.33
   * - Bias block and PTAT offset, after the 250 kHz filter
     - 2.35
     - 0.74
   * - Detector and pump
     - 2.21
     - 0.10
   * - CTAT offset part, unfiltered
     - 1.59
     - 0.24
   * - Filter resistor
     - 1.42
     - 0
   * - Dividers
     - 0.31
     - 0
   * - Root sum of squares
     - 11.05
     - 6.63

The starving reference is sixteen times the gate area of a copy unit, and the stage copies, at their own sizes, now give the largest share. The white parts alone add to 8.84 ps. The estimate totals −89.2 dBc/Hz at 1 MHz offset.

Divide-by-3 against a standard-cell divider
-------------------------------------------

A divide-by-3 of two sky130_fd_sc_hd__dfxtp_1 and one sky130_fd_sc_hd__nor2_1 was drawn from the kit's cell GDS for comparison only, and both it and the relaxation divider were simulated from their extracted layouts with the same drive (a pulse source through an inverter and a copy of the ring's output driver) and the same load (the counter's clock input). A frequency counts as divided by 3 when each of ten output periods holds three input edges and lasts three input periods within 10%, and the ten last 30 input periods within 0.5%. The figures come from one run of ``make divider-compare`` on commit 3eb1571, run outside CI, on the kicked divider before it was retimed on rising input edges, and have not been remade on the retimed divider.

.. list-table::
   :header-rows: 1

   * - Divider
     - Highest input divided by 3, ss
     - Highest input divided by 3, ff
     - Power at 1050 MHz, ss
     - Power at 1050 MHz, ff
     - Area
   * - Standard cells, extracted
     - 1016 MHz
     - 2094 MHz
     - 0.159 mW (divides by 4)
     - 0.227 mW
     - 97 µm²
   * - Standard cells, no wiring
     - 1484 MHz
     - 2375 MHz
     - 0.102 mW
     - 0.129 mW
     -
   * - Relaxation, extracted
     - 1363 MHz
     - 2466 MHz
     - 1.116 mW
     - 1.561 mW
     - 3990 µm²

With its wiring the standard-cell divider fails below the top of the range at ss, and at 1050 MHz it divides by 4 there. The relaxation divider's upper edge tracks the ring and stays 17.5% above the ring's fastest point at ss. The standard cells take about 15% of the relaxation divider's power and 1/40 of its area. An earlier schematic run without wire loads had the flip-flop divider dividing by 3 up to 2.0 GHz at ss (1.71 V, 125 °C) and failing at 2.5 GHz. That run's drive and load are not on record, and with this comparison's drive and load the same cells without wiring divide up to 1484 MHz at ss.

Controller implementation
-------------------------

The controller is synthesised and placed and routed by the kit's stock OpenROAD flow on sky130_fd_sc_hd (``flow/run.sh``), repaired and timed at a slow corner (ss, 100 °C, 1.60 V) and a fast corner (ff, −40 °C, 1.95 V) together, with ref clocked at 50 MHz, fb at the 200 MHz that calibration reaches at ff and a 5% derate on every delay. The paths between ref and fb are the snapshot handshake and are bounded to one fb period. The figures come from the flow bench in the fresh-clone CI run of commit ba6e4a2.

.. list-table::
   :header-rows: 1

   * - Figure
     - Slow corner
     - Fast corner
   * - Worst setup slack
     - 1.209 ns
     - 3.899 ns
   * - Worst hold slack
     - 0.343 ns
     - 0.156 ns
   * - Power, vectorless estimate with fb at 200 MHz
     - 2.94 mW
     - 4.28 mW
   * - Cells, tap and fill left out
     - 2979
     -
   * - Cell area
     - 27,489 µm²
     -
   * - Violations left by the router
     - 0
     -

The power is OpenSTA's vectorless estimate with its default input activity and counts fb at four times its rate in lock, so it overstates the controller's power in lock. It lies above the architecture's 0.5 mW budget for the logic, and the analog blocks' 5.38 mW plus the fast corner's 3.87 mW still lie under the 14 mW limit.

Plots
-----

.. figure:: ring_tuning.png

   Ring tuning of the four bands at tt, ss and ff (extracted ring runs of ``make tables``).

.. figure:: lock_transient.png

   vctrl and the ref-to-fb error of the transistor loop at tt and ss with the extracted divide-by-3, from initial errors of 2.26 and 1.64 ns at 1050 MHz, at the band and code that the controller's rules pick (loop bench in the fresh-clone CI run of commit eda049d).

.. figure:: cold_start.png

   The model's band, pump code and vctrl at tt from reset through calibration, lock at N = 12 and the hops to N = 15, 18 and 21 (model bench in the fresh-clone CI run of commit eda049d).

.. figure:: phase_noise.png

   Phase noise by source at ss and 1050 MHz, an estimate (noise bench in the fresh-clone CI run of commit eda049d).

.. figure:: divide3_layout.png

   The drawn divide-by-3 (``layout/chril_divide3.py``).

Sources of the figures
----------------------

Extracted marks a figure from a run in which the drawn divide-by-3 is simulated from its extracted layout (Magic, capacitance only) and the other blocks are schematics with junction areas and estimated wire loads. Schematic marks a run without the divider. Model figures come from the behavioural loop in ngspice (Verilog-A ring, XSPICE dividers, the controller through d_cosim), fitted by the same bench to block simulations at the same corner. The corners are tt (27 °C, 1.8 V), ss (125 °C, 1.71 V, high R and C) and ff (−40 °C, 1.89 V, low R and C). Jitter and phase noise are estimates from simulated sensitivities and device noise, since ngspice has no periodic noise analysis and its devices are silent in transient.
