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
  tx_sel x16 -> tx_dly x16 -> tx_cell x16   tx_sel x4 -> tx_dly x4 -> tx_cell x4
        |   (5-bit launch delay per line)         |   (at the data lines' mean code)
        |   (line j = I0 + sum_k IU_k (1 + T_jk d_k), floors)   |
  term70, pad_esd                          term70, pad_esd
        |                                         |
  ===== 30 mm coupled bundle, 4 lines =====   === clock line ===   (2 aggressor bundles beside)
        |                                         |
  pad_esd, rx_termnet (modal)              pad_esd, term70 -> rx_ref (mean)
        |                                         |
  rx_linebuf x4 (line - ref, 5-bit deskew)  rx_clkbuf (same stages, 5-bit centring, decoder replica)
        |                                         |
  rx_decoder x4 (Hadamard sum, CTLE zero)   rx_c2c (AC-coupled, duty trim)
        |                                         |
  rx_slicer + 7-bit rx_trim x8 (even on CK, odd on CKB) <-+
        |
  q even/odd for bits 0..3
```

## Results

Every figure names the run that made it. *Schematic* figures come from ngspice runs of the transistor
netlists with estimated wire loads, *model* figures from the Python model. Nothing is drawn on this kit,
so no figure comes from an extracted layout. The corners are tt (0.70 V, 25 °C), ss_hot (0.665 V,
105 °C, rscale 0.8, cscale 1.2), ss_cold (0.665 V, 0 °C) and ff_cold (0.735 V, 0 °C, rscale 1.2,
cscale 0.8).

### The lane on transistors

`tclsh benches/lane.tcl CORNER` (schematic) simulates 210 bit times per line and compares every
decision after 4 ns, 548 to 556 decoded bits in all. Its codes come from block runs at the same corner,
not yet from the controller trained on the model. Each bit's cells carry their own current (0.30, 0.525,
0.75 and 0.525 mA on t0 to t3), line 3's extra length sits in its TX breakout, and every cell has a
launch delay, so lines 1, 2 and 4 launch about 13 ps after line 3 and every RX line trains at deskew
code 4 or 5.

The figures below come from CI's `signoff run` (schematic), which runs the lanes beside the other
benches, eight at a time. Standalone runs of `tclsh benches/lane.tcl CORNER` on the same tree at tt and
ss_hot gave the same errors and eyes.

| corner | errors / bits compared | worst eye at the sampling instant | worst eye width | eyes at the sampling instant, bits 0 to 3 (mV) | codes (launch lines 1 to 4 and clock; deskew; centring) | energy | CPU-s per UI | CPU-s, whole bench |
|---|---|---|---|---|---|---|---|---|
| tt | 0 / 552 | 83.1 mV | 0.65 UI | 83.1 / 102.1 / 114.4 / 99.0 | 16, 16, 2, 16, 13; 4, 4, 4, 4; 1 | 0.467 pJ/bit | 9.99 | 2935 |
| ss_hot | 1 / 548 | 4.8 mV | 0.29 UI | 4.8 / 10.8 / 10.1 / 12.3 | 15, 15, 2, 16, 12; 5, 5, 4, 4; 0 | 0.546 pJ/bit | 9.60 | 2836 |
| ss_cold | 0 / 552 | 36.7 mV | 0.51 UI | 36.7 / 56.1 / 69.9 / 59.1 | 15, 15, 2, 15, 12; 4, 4, 4, 4; 0 | 0.499 pJ/bit | 9.84 | 2883 |
| ff_cold | 0 / 556 | 101.9 mV | 0.70 UI | 101.9 / 119.9 / 121.8 / 106.4 | 16, 17, 2, 17, 13; 5, 4, 4, 4; 4 | 0.437 pJ/bit | 10.19 | 3009 |
| ss_hot, wirex 2 | no figure: the launch delay bench's code 31 runs past its pattern at wirex 2 | | | | | | | |
| ss_cold, wirex 2 | no figure, as at ss_hot with wirex 2 | | | | | | | |

With line 3's extra length at the RX end and no launch delays the worst eye was 35.5 mV at tt,
−12.1 mV at ss_hot (18 errors in 556 bits) and 7.3 mV at ss_cold (CI's earlier signoff run). At ss_hot
the clock line, which launches at the data lines' mean code, about 9 ps after the aligned data, still
samples 6 to 12 ps after the eye centres with the centring at code 0, the end of its range.

The datasheet's lane section gives the codes and the causes.

A transistor run proves no low error rate: the lane compares a few hundred bits per decoded bit, and
ngspice's devices are silent in transient. Rates at 1e-12 come from the model and are estimates with
the noise and jitter they assume.

### Blocks on transistors

| figure | tt | ss_hot | ss_cold | ff_cold | row | run |
|---|---|---|---|---|---|---|
| deskew step (ps) | 1.44 | 1.64 | 1.66 | 1.22 | `deskew_step` ≤ 2.0, met | `benches/deskew.tcl` under CI's `signoff run` |
| deskew range (ps) | 34.2 | 37.0 | 39.3 | 29.5 | `deskew_range` ≥ 24, met | `benches/deskew.tcl` under CI's `signoff run` |
| clock line mean less data mean (mV) | +0.44 | +0.10 | +0.55 | +0.38 | `clock_mean_match` ±1, met | `benches/tx.tcl` (standalone runs with the launch delays) |
| quiet line less traffic mean, worst line (mV) | +0.48 | +1.14 | +0.62 | +0.33 | budget 0.2, pending | `benches/tx.tcl` (standalone runs with the launch delays) |
| launch delay step / range (ps) | 1.03 / 29.0 | 1.11 / 24.1 | 1.10 / 27.9 | 0.97 / 27.5 | `launch_step` ≤ 2.0 and `launch_range` ≥ 24, met with an ideal drive at the select; failing at ss_hot behind the bundle's own mux | `benches/txdly.tcl` under CI's `signoff run` |
| clock-to-decoded-data delay, codes trained at tt (ps) | 0.8 | 14.4 | 11.7 | −4.0 | drift ≤ 6 over the corners: 18.4, pending | `benches/drift.tcl` under CI's `signoff run` |
| worst residual slicer offset after trim, 16 seeds (mV) | 1.98 | 2.74 | 2.67 | at least 15.7 (seed 5: rx_c2c stops) | `offset_residual` ≤ 10, pending | `benches/offset.tcl` under CI's `signoff run` |

### Model

| figure | value | run | source |
|---|---|---|---|
| modal impedances | 151.8 Ω (t0), 49.9 Ω (t1, t3), 29.7 Ω (t2) | `python -m model.channel` | model |
| mean modal loss at 8 GHz, modal delay spread | 4.00 dB (85 % conductor), 1.1 ps | `python -m model.channel` | model |
| worst echo share, modal termination | 4.9 % (t0, rscale 0.8) | `python -m model.channel` | model |
| cell currents per bit chosen for the worst pad eye, crosstalk share within 7 % | 0.294 / 0.524 / 0.755 / 0.524 mA | `python -m model.transmit` | model |
| worst decoded pad eye, rscale 0.8 / 1.0 / 1.2, extra length at the RX end, equal currents | 28.6 / 25.5 / 21.3 mV | `python -m model.transmit` | model |
| the same, extra length at the TX end with launch delays, chosen currents | 52.7 / 47.3 / 40.3 mV, crosstalk 5.3 to 6.9 % | `python -m model.transmit` | model |

## Tools

| tool | why |
|---|---|
| `signoff` | the project's sign-off, installed on the machine (`signoff help`): it runs every bench at every corner and holds each figure to the locked limits. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list. |
| ngspice 45 | every bench and the lane, in batch, one thread a run |
| tclsh 8.6 | the bench scripts |
| Python 3 with numpy, scipy, scikit-rf, matplotlib, pytest | the model, the measurements and the tests (installed into `build/venv` by `make venv`) |
| ASAP7 under `$PDK_ROOT` | `asap7/models/ngspice` and `asap7/models/osdi/bsimcmg.osdi` |

## Use

| command | what it does |
|---|---|
| `make lane` | runs the whole transistor lane at tt (about 45 CPU-minutes: block runs, operating point and a 210 UI transient) and prints its figures; `make lane CORNER=ss_hot` picks another corner and `OVERRIDES="vdd=0.735 temp=0"` crosses one |
| `make test` | runs the tests and then `signoff run` on every configuration in `signoff/`, and prints the pending list |
| `make blocks` | runs the block benches at `CORNER`: `tx`, `txdly` (the launch delay), `deskew`, `ref`, `refloop` (the reference's loop gain and margins), `decoder`, `slicer`, `topology`, `c2c`, `drift` and `offset` (the last two take several CPU-minutes) |
| `make channel` | writes the channel ladder `channel/channel.sp` again from the model |
| `make plots` | writes the channel-loss and model-eye plots in `doc/plots` |

Every bench takes a corner and optional KEY=VALUE overrides (`vdd`, `temp`, `process`, `rscale`,
`cscale`, `wirex`), and refuses a bad corner or override with one line and exit code 2 before it
simulates. Each run writes into its own folder under `build/runs/BENCH/`, named by corner and overrides.

`.ci/run` installs what the tests use, creates the Python environment, calls `make test` and prints its
wall time. CI runs every bench at all four corners in parallel under `signoff`: six lane runs (four
corners and the two doubled-load rows), four offset, drift, transmitter and launch delay runs, and the
short benches. The last whole CI run took 6,081 s of wall time, over the 30-minute aim and within the
120-minute limit. It failed on the transmitter bench's training measure at ss_hot, which has since
been fixed (design failures, "Training levels behind the launch delays"). The
lanes (2,836 to 3,009 CPU-s each) and the offset bench (3,016 to 3,260 CPU-s a corner) set that time,
and the transmitter bench (about 2,000 CPU-s a corner with the 20 launch delays) ran last. The two
doubled-load lanes stopped after their block runs (see the pending list).

## Sign-off

`signoff run signoff/amamode.toml` ends `SIGNOFF OPEN` today: every row that fails is on the pending
list. `signoff/pending` lists every row of the locked limits that is not met yet and every part of the
specification that is not built yet, with its reason. CI prints it after every run.

The lane's deskew, centring and trim codes come from block runs at the same corner (deskew from each
line's flight and the line buffer's delay per code, centring from the clock path's delay per code
against each bit's pulse peak), not yet from the controller trained on the model.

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
