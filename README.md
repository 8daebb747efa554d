# CHRIL

CHRIL is a 600 to 1050 MHz integer-N clock IP in SKY130 for 1.8 V ±5% and −40 to 125 °C. A 50 MHz reference is compared with the feedback clock in a tri-state NAND phase-frequency detector, whose pulses steer a current-steering charge pump into a second-order passive filter. The filter voltage (vctrl) sets the current of a three-stage current-starved ring with a thermometer-coded band bank. The ring is divided by 3 in a relaxation injection-locked divider, whose mirrors copy the ring's starving current and whose capacitor is a scaled replica of the ring's band bank, so that its free-running rate tracks a third of the ring over band, vctrl and corner. A TSPC counter then divides by 4 to 7, giving N = 12, 15, 18 and 21 (600, 750, 900 and 1050 MHz). The ring also drives a CMOS output buffer into 0.5 pF.

```
 ref 50 MHz ──► PFD ──up/dn──► pump ──► vctrl ──► V-to-I + ring + band bank ──┬──► buffer ──► clk_out (0.5 pF)
                 ▲              ▲ code   │ R, C1, C2       │ bias_p/bias_n     │
                 │ fb           │        │ force 0.6/1.1 V ▼                   │ ring_out
                 └── TSPC ÷M ◄──┼── relaxation ÷3 ◄──────── (replica bank) ◄──┘
                       ▲ m_sel  │        ▲ hold
 window comparator ──vc_low/vc_high──► controller ──► band, code, m_sel, hold, enables, c1_connect, force_lo/hi
```

## Results

Every figure below comes from a schematic simulation (kit transistors with junction areas, kit resistors and capacitors, estimated wire loads) at the typical corner (tt, 27 °C, 1.8 V) unless the row says otherwise. No block is drawn yet, so no figure comes from an extracted layout. The run column names the command that made the figure.

| Figure | Value | Source | Run |
|---|---|---|---|
| Largest ref-to-fb error, last ten reference cycles, 1050 MHz | 3.9 ps | schematic, all nine blocks | `make loop` |
| Settling from the start (initial error 3.86 ns) to 100 ps | 0.74 µs | schematic | `make loop` |
| Mean absolute ref-to-fb offset in lock, no trim | 3.0 ps | schematic | `make loop` |
| Supply power, locked at 1050 MHz into 0.5 pF | 4.43 mW | schematic | `make loop` |
| Band and vctrl chosen for 1050 MHz (calibration rule) | band 2, 0.951 V | schematic | `make loop` |
| Transistor loop run time for 2 µs of simulated time | 17 min | one ngspice thread | `make loop` |
| Largest ref-to-fb error, last ten cycles, at tt, ss and ff | 3.8, 5.7 and 10.1 ps | schematic | `signoff run signoff/chril.toml` in CI |
| Settling to 100 ps at tt, ss and ff | 0.76, 1.12 and 0.50 µs | schematic | `signoff run signoff/chril.toml` in CI |
| Band and vctrl chosen at ss and ff | band 3 at 0.837 V, band 1 at 0.891 V | schematic | `signoff run signoff/chril.toml` in CI |
| Supply power at ss and ff, 1050 MHz | 3.87 and 4.98 mW | schematic | `signoff run signoff/chril.toml` in CI |
| Ring range, four bands, vctrl 0.4 to 1.35 V | 361 to 1646 MHz | schematic | `make bench-ring` |
| Least overlap of adjacent bands | 46.5% | schematic | `make bench-ring` |
| Detector pulses in lock, up and dn | 209 and 222 ps | schematic | `make bench-pump` |
| Pump current at code 4 and up/down mismatch, 0.4 to 1.35 V | 38.1 µA, 0.64% | schematic | `make bench-pump` |
| C1, C2, zero and pole of the filter | 36.0 pF, 3.6 pF, 0.481 MHz, 5.29 MHz | schematic | `make bench-filter` |
| Window trips with the bias's vref | 0.457 V falling, 1.292 V rising | schematic | `make bench-window` |
| vref and its change from −40 to 125 °C | 1.268 V, 0.28% | schematic | `make bench-bias` |
| Least bias current 5 µs after 1 µs and 100 µs supply ramps | 4.97 µA (ib_window, 5 µA nominal) | schematic | `make bench-bias` |
| Counter ratios for M = 4 to 7 at 350 and 600 MHz | exact | schematic | `make bench-counter` |
| Buffer duty and power at 1050 MHz into 0.5 pF | 50.2%, 2.43 mW | schematic | `make bench-buffer` |
| Behavioural loop: settling from 2 ns to 100 ps | 0.70 µs | model | `make model-seed` |
| Linear loop: crossover, phase margin, closed-loop bandwidth | 1.56 MHz, 56.4°, 2.51 MHz | model equations | `python3 -m model.linear` |

Rows of the specification that are not met or not built yet are listed in `signoff/pending` with their reasons. Among them are the model's loop dynamics, jitter, the reference spur, and the controller logic.

The transistor loop starts from the band and vctrl that the calibration rule picks from ring runs at the corner, with the reference placed 2 ns ahead of the expected first feedback edge. The divide-by-3 and counter start-up adds 1.86 ns, so the first measured error is 3.86 ns. The loop settles in well under a microsecond, so the run stops at 2 µs, which keeps the run near 17 minutes a corner on one thread. In CI the three corners run side by side and took 26 to 29 minutes each.

## Set-up

The project needs ngspice, the sky130A kit under `$PDK_ROOT`, Python 3 with the packages in `requirements.txt`, and `signoff`, the project's sign-off tool. Only `SIGNOFF PASS`, the last line of `signoff run`, is signed off.

```
make loop     # the transistor loop at tt, locking at 1050 MHz
make test     # the measurement code's tests
```

`make bench-NAME` runs a block's testbench at tt (bias, pump, filter, ring, window, divide3, counter, buffer), `make model-seed` runs the behavioural loop, and `make plots` remakes the plots in `doc/` after `make loop`.

`.ci/run` installs what it uses, runs `make test`, then `signoff run` on each configuration in `signoff/`. It fails unless the verdict is `SIGNOFF PASS` or `SIGNOFF OPEN`. Rows and parts not yet met or built are listed, with their reasons, in `signoff/pending`, which CI prints.

## What the sign-off configuration does not check

The configuration `signoff/chril.toml` is of kind models, which judges the figures that the benches print but does not check that the corners are the specification's, that the blocks are transistors, or that a figure comes from a simulation. The project covers these three in its own tests. `tests/test_netlists.py` compares the corners of `chril/kit.py` with the locked corners, and checks that every leaf in `ip/` is built from kit transistors with junction areas, holds no ideal element, source or `m=` on an own subcircuit, and that `chril_analog` instantiates each leaf once. `tests/test_bench.py` checks that the loop bench's decks take the corner's header and netlist, and that a failed simulation stops the bench with an error in place of a figure.

## Layout of the repository

| Folder | Contents |
|---|---|
| `ip/` | one hand-written subcircuit a block, and `chril_analog`, which only wires them |
| `benches/` | plain ngspice testbenches, one a block at tt (`make bench-NAME`), and the decks that the loop bench runs |
| `chril/` | corner headers, measurement code and the command benches (`python3 -m chril.bench NAME`) |
| `model/` | the behavioural loop deck and the linear loop equations |
| `signoff/` | the locked limits, the configuration and the pending list |
| `doc/` | design review, design notes, plots and the script that makes them |
| `tests/` | tests of the measurement code; `tests/cases/` holds the inputs that the project writes |
