# amamode

amamode is a die-to-die transmitter and receiver IP that links the DSP chiplet of a pluggable optical
module to its modulator-driver chiplet across the module's organic substrate. Four bits ride one bundle
of four tightly coupled lines in a 2×2 stacked stripline, one bit per propagation mode, at 16 Gb/s per
line over 30 mm. The encoder and decoder come from the eigenvectors of ZY (a Hadamard code), so each bit
travels on its own mode. A fifth line forwards an 8 GHz half-rate clock. The circuits are pre-layout
transistor netlists on the predictive ASAP7 low-threshold FinFET models at 0.70 V ±5 % and a junction
temperature of 0 to 105 °C.

```
 D0..D3, DT (8 Gb/s pairs)     CK_I/CK_IB     CK_Q/CK_QB
        |                          |              |
  tx_mux2 x4, training tx_mux2 ----+     clock tx_mux2
        |                                         |
  tx_sel x16 -> tx_cell x16 + floors      tx_sel x4 -> tx_cell x4 + floor
        |   (line j = I0 + sum_k IU (1 + T_jk d_k))   |
  term70, pad_esd                          term70, pad_esd
        |                                         |
  ===== 30 mm coupled bundle, 4 lines =====   === clock line ===   (2 aggressor bundles beside)
        |                                         |
  pad_esd, rx_termnet (modal)              pad_esd, term70 -> rx_ref (mean)
        |                                         |
  rx_linebuf x4 (line - ref, 5-bit deskew)  rx_clkbuf (same stages, 5-bit centring, decoder replica)
        |                                         |
  rx_decoder x4 (Hadamard sum, CTLE zero)   rx_c2c (CML to CMOS)
        |                                         |
  rx_slicer + rx_trim x8 (even on CK, odd on CKB) <-+
        |
  q even/odd for bits 0..3
```

## Results

Every figure names the run that made it. *Schematic* figures come from ngspice runs of the transistor
netlists with estimated wire loads, *model* figures from the Python model. Nothing is drawn on this kit,
so no figure comes from an extracted layout.

| figure | value | row | run | source |
|---|---|---|---|---|
| decoded-bit errors at tt | 0 in 556 bits (139 a decoded bit) | `prbs_tt`: 0, met | `benches/lane.tcl tt` | schematic |
| worst decoded eye at the slicer input, tt | 15.1 mV at the sampling instant (bit 2), 0.62 UI wide (bit 0) | eye rows are set at ss | `benches/lane.tcl tt` | schematic |
| eye opening factor, worst bit, tt | 0.61 (bit 2) | stretch | `benches/lane.tcl tt` | schematic |
| energy per decoded bit, tt | 0.457 pJ/bit (TX 15.5 mW, RX 13.7 mW) | `energy`: ≤ 0.8, met | `benches/lane.tcl tt` | schematic |
| decoded-bit errors at ss_hot, ss_cold, ff_cold | no decision at ss_hot and ss_cold (no slicer clock); at ff_cold the run does not finish within 60 minutes | `prbs`: pending | `signoff run` | schematic |
| deskew step and range | 1.12 / 33.0 ps at tt, 1.08 / 29.2 ps at ss_hot, 1.08 / 29.1 ps at ss_cold, no operating point at ff_cold | `deskew_step` ≤ 2.0, `deskew_range` ≥ 24: pending for ff_cold | `benches/deskew.tcl` | schematic |
| clock line mean less data line mean | −0.18 mV at tt, −0.49 at ss_hot, −0.33 at ss_cold, no operating point at ff_cold | `clock_mean_match`: ±1 mV, pending for ff_cold | `benches/tx.tcl` | schematic |
| modal impedances | 151.8 Ω (t0), 49.9 Ω (t1, t3), 29.7 Ω (t2) | | `python -m model.channel` | model |
| mean modal loss at 8 GHz, modal delay spread | 4.00 dB (85 % conductor), 1.1 ps | | `python -m model.channel` | model |
| worst echo share, modal termination | 4.9 % (t0, rscale 0.8) | | `python -m model.channel` | model |

The lane's TX current still rises from 19 to 23 mA through the counted window at tt, because the start
from the written operating point disturbs the slow TX bias loop, so the energy and the bit-0 eye are
those of a lane that has not fully settled (see the design failures).

A transistor run proves no low error rate: the lane compares a few hundred bits per decoded bit, and
ngspice's devices are silent in transient. Rates at 1e-12 come from the model and are estimates with the
noise and jitter they assume.

## Tools

| tool | why |
|---|---|
| `signoff` | the project's sign-off: it runs every bench at every corner and holds each figure to the locked limits. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list. |
| ngspice 45 | every bench and the lane, in batch, one thread a run |
| tclsh 8.6 | the bench scripts |
| Python 3 with numpy, scipy, scikit-rf, matplotlib, pytest | the model, the measurements and the tests (installed into `build/venv` by `make venv`) |
| ASAP7 under `$PDK_ROOT` | `asap7/models/ngspice` and `asap7/models/osdi/bsimcmg.osdi` |

## Use

| command | what it does |
|---|---|
| `make lane` | runs the whole transistor lane at tt (about 45 CPU-minutes) and prints its figures; `make lane CORNER=ss_hot` picks another corner |
| `make test` | runs the tests and then `signoff run` on every configuration in `signoff/`, and prints the pending list |
| `make blocks` | runs the block benches (`tx`, `deskew`, `ref`, `decoder`, `slicer`) at `CORNER` |
| `make channel` | writes the channel ladder `channel/channel.sp` again from the model |
| `make plots` | writes the channel-loss and model-eye plots in `doc/plots` |

`.ci/run` installs what the tests use, creates the Python environment and calls `make test`.

## Sign-off

`signoff run signoff/amamode.toml` ends `SIGNOFF OPEN` today. `signoff/pending` lists every row of the
locked limits that is not met yet and every part of the specification that is not built yet, with its
reason. CI prints it after every run.

The lane's deskew, centring and trim codes come from the lane script's own sweeps, not yet from the
controller trained on the model.

## Layout

| folder | contents |
|---|---|
| `cells/` | one transistor subcircuit a block; `cells/levels/` holds the bundles above them |
| `channel/` | the generated RLGC ladder of the bundle, the clock line and the aggressors |
| `benches/` | Tcl bench scripts, the lane bench and its report |
| `model/` | the channel model, the ladder generator, the measurements and the peak-distortion model |
| `tests/` | pytest tests; the project's own inputs go in `tests/cases/`, outside files in `tests/fixtures/` |
| `signoff/` | the sign-off configuration, the locked limits (an exact copy) and the pending list |
| `doc/` | the datasheet, the design review, the design failures and the plots |
