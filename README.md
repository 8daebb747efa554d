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

RESULTS_TABLE

## Set-up

The project needs ngspice, the sky130A kit under `$PDK_ROOT`, Python 3 with the packages in `requirements.txt`, and `signoff`, the project's sign-off tool. Only `SIGNOFF PASS`, the last line of `signoff run`, is signed off.

```
make loop     # the transistor loop at tt, locking at 1050 MHz
make test     # the measurement code's tests
```

`.ci/run` installs what it uses, runs `make test`, then `signoff run` on each configuration in `signoff/`. It fails unless the verdict is `SIGNOFF PASS` or `SIGNOFF OPEN`. Rows and parts not yet met or built are listed, with their reasons, in `signoff/pending`, which CI prints.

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
