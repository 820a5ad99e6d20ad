# HIMRA

HIMRA is a 2.2 GHz low-noise amplifier for the receiver of a battery-powered
sensor-node radio, on IHP SG13G2 with sg13_lv MOS at 1.2 V. It is a
current-reused common-gate LNA: an NMOS common-gate device sits over a PMOS
common-gate device, and their sources meet at the input node. One DC branch
serves both devices, while the signal sees them in parallel, so their summed
transconductance matches the 50 ohm antenna port without a choke or a
matching network. Each drain has its own off-core tank inductor (Q = 10), two
capacitors combine the drains into a source follower, and the follower drives
the 150 fF gate of the mixer. A replica loop sets the stack current from a
beta-multiplier reference, and the EN pin powers the whole IP down.

```
                VDD                         VDD
                 |                           |
                LTN (off core)            follower
RFIN --+-- Cin --XS--[MN]--DN--Ccn--+         |
       |          |                 OUTC--[buffer]--RFOUT --|| 150 fF mixer gate
     Cpad        [MP]--DP--Ccp------+
     100 fF       |     |
                 VSS   LTP (off core)--VSS
       MN gate on GN, held by Cdec; MP gate on VSS; MP n-well on XS

[ref: beta multiplier, start-up] --PBIAS, NBIAS--> [bias: replica at 1/12, 5T OTA] --GN--> MN
                                               \--> buffer sink and gate bias
EN --> [pd: inverter, clamps on GN, PBIAS, NBIAS] --ENB--> ref start-up, OTA header
```

## 1 Results

The table below gives every row of the specification as the last whole
sign-off run measured it (`signoff run signoff/himra.toml`, every block
simulated from its schematic, nothing extracted yet). The typical column is
at tt, 1.2 V and 27 C; the worst column names the corner where the figure is
worst of tt, ss_cold, ss_hot and ff_cold, or of the 20 mismatch samples at tt.

| Row           | Limit            | Typical      | Worst                    |
|---------------|------------------|--------------|--------------------------|
| s11           | at most -8 dB    | -9.72 dB     | -9.53 dB at ff_cold      |
| gain          | at least 9 dB    | 14.62 dB     | 12.33 dB at ss_cold      |
| gain_mismatch | at least 9 dB    |              | 14.31 dB, sample 3 of 20 |
| nf            | at most 6 dB     | 4.55 dB      | 5.70 dB at ss_hot        |
| nf_stretch    | at most 4.5 dB   | 4.55 dB      | missed (stretch row)     |
| p1db          | at least -22 dBm | -15.59 dBm   |                          |
| p1db_model    | at least -22 dBm | not built    |                          |
| model_gain    | at most 0.5 dB   | not built    |                          |
| iip3_stretch  | at least -10 dBm | not built    |                          |
| power         | at most 2.2 mW   | 1.77 mW      |                          |
| power_mismatch| at most 2.2 mW   |              | 1.87 mW, sample 7 of 20  |
| headroom      | at least 60 mV   | 297 mV       | 101 mV at ss_cold        |
| startup       | at most 2 us     | 0.14 us      | 0.48 us at ss_cold       |
| loop_pm       | at least 50 deg  | 83.3 deg     | 80.8 deg at ff_cold      |
| function_tt   | at least 9 dB    | 14.71 dB     |                          |
| function      | at least 9 dB    | 14.71 dB     | 12.33 dB at ss_cold      |

The project's own rows hold the standby current (0.030 uA at tt, at most
1 uA), the least real part of the input impedance up to 10 GHz (13.3 ohm at
ss_cold, at least 0), the start-up after a supply ramp with EN held high,
the regulation of the bias loop (X within 10 mV of its set point: 2.3 mV at
tt, missed with 11.6 mV at ss_cold), and the consistency of the function
bench against its own small-signal gain.
Everything that is not met or not built yet is listed in `signoff/pending`,
which `make test` prints.

## 2 Building and testing

The project needs these tools on PATH: `signoff` (the sign-off command),
`ngspice` (45), `xschem`, and Python 3.11, with the IHP SG13G2 kit under
`$PDK_ROOT/ihp-sg13g2`. Python packages (numpy, scipy, scikit-rf,
matplotlib, pytest) are installed into `.venv` from `requirements.txt`.

```
make          # netlists from xschem, then every bench at tt, with its figures
make test     # unit tests of the measurement scripts, then signoff run on each configuration
```

`signoff` is the project's sign-off. Its last line is the verdict, and only
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that fails
stands in `signoff/pending`. CI (`.ci/run`) installs what it uses and calls
`make test`.

## 3 Layout of the sources

The table below lists where each part lives.

| Path               | Contents |
|--------------------|----------|
| `xschem/src/`      | the five leaf cells as hand-written SPICE subcircuits with the reasons for their sizes |
| `xschem/`          | xschem schematics and symbols generated from them by `xschem/schgen.py` |
| `spice/`           | the two hand-written upper levels, `himra_core` and `himra` |
| `benches/`         | plain ngspice decks, one a bench |
| `meas/`            | the measurement scripts that turn bench output into figures |
| `tests/`           | their unit tests; `tests/cases/` holds the project's own test inputs and `tests/faults/` the planted faults |
| `signoff/`         | the sign-off configuration, the locked limits and the pending list |
| `doc/`             | the design review table and the record of design failures |

The off-core parts (the two tank inductors and the pad estimate) stand only
in `himra`, because the kit has no inductor model.
