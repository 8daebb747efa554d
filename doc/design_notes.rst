Design notes
============

Each note records a design failure met while the blocks were first built, with its cause and the fix taken. Figures are from schematic simulations with junction areas and estimated wire loads.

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
