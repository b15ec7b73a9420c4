amamode datasheet
=================

amamode carries four bits on one bundle of four coupled lines, one bit per propagation mode, at 16 Gb/s
per line over 30 mm of a module's organic substrate. A fifth line forwards the 8 GHz half-rate clock.
The circuits are ASAP7 low-threshold FinFETs at 0.70 V ±5 % and 0 to 105 °C. This page states what the
design does and what each figure comes from. Figures marked *model* come from the Python model, those
marked *schematic* from ngspice runs of the transistor netlists with estimated wire loads. Nothing is
drawn, so no figure is extracted.

Changes from the published form
-------------------------------

The multimode-signaling paper (Sections III and IV) showed the code on a 20 cm board at 5 Gb/s with an
ideal codec and 70 Ω diagonal terminations. amamode differs as follows.

- The channel is 30 mm of organic substrate at 16 Gb/s per line, so loss is 4 dB at 8 GHz (mean of the
  four modes) instead of a long board's.
- The codec is made of circuits. A current-mode encoder steers signed cells around a per-line bias, and
  four summing transconductance decoders rebuild the bits. Their gain, bandwidth, noise and offset are in
  every figure.
- The receiver terminates each mode in its own impedance (``rx_termnet``). With kL 0.45 and kC 0.34 the
  modal impedances are 151.8 Ω (t0), 49.9 Ω (t1, t3) and 29.7 Ω (t2), and a 70 Ω diagonal reflects
  t0 and t2 strongly at both ends. The transmitter keeps 70 Ω source terminations.
- A forwarded clock, per-line switched-load deskew, a CTLE zero per decoder and training replace the
  paper's ideal timing.

The model's echo share and eye for both receiver terminations are below. The modal network keeps every
echo within 5 % at both ends of the resistor spread, where the diagonal 70 Ω termination leaves 8 to
18 % on t0 and t2. The diagonal termination closes bit 2 at rscale 1.2 (8 mV, 0.24 UI). At rscale 0.8 its
peak-distortion eye is close to the modal one, so the model confirms the review's case at the typical
and high resistor corners only.

.. list-table:: Echo share of each decoded bit after one round trip (model, ``python -m model.channel``)
   :header-rows: 1

   * - RX termination
     - rscale
     - t0
     - t1, t3
     - t2
   * - modal
     - 0.8
     - +4.86 %
     - −0.66 %
     - −3.53 %
   * - modal
     - 1.0
     - 0.00 %
     - −0.05 %
     - 0.00 %
   * - modal
     - 1.2
     - −2.68 %
     - +2.19 %
     - +4.15 %
   * - diagonal 70 Ω
     - 0.8
     - +16.73 %
     - +0.33 %
     - +8.54 %
   * - diagonal 70 Ω
     - 1.0
     - +11.75 %
     - +2.72 %
     - +13.68 %
   * - diagonal 70 Ω
     - 1.2
     - +7.58 %
     - +6.05 %
     - +17.62 %

.. list-table:: Worst decoded eye at the RX pads, ideal codec, peak distortion (model, ``python -m model.pda``)
   :header-rows: 1

   * - RX termination
     - rscale / cscale
     - worst bit
     - height
     - width
     - width estimate at 1e-12
   * - modal
     - 0.8 / 1.2
     - 2
     - 28.6 mV
     - 0.615 UI
     - 0.266 UI
   * - modal
     - 1.0 / 1.0
     - 2
     - 25.5 mV
     - 0.562 UI
     - 0.202 UI
   * - modal
     - 1.2 / 0.8
     - 2
     - 21.3 mV
     - 0.490 UI
     - 0.118 UI
   * - diagonal 70 Ω
     - 0.8 / 1.2
     - 2
     - 34.2 mV
     - 0.616 UI
     - 0.287 UI
   * - diagonal 70 Ω
     - 1.0 / 1.0
     - 2
     - 20.7 mV
     - 0.436 UI
     - 0.081 UI
   * - diagonal 70 Ω
     - 1.2 / 0.8
     - 2
     - 8.0 mV
     - 0.244 UI
     - 0.000 UI

The width estimate assumes 0.6 ps rms clock jitter and 1.0 mV rms noise and is an estimate, not a
measured error rate. The eyes are at the pads before any receiver gain, with the deskew that the
receiver applies to line 3.

.. image:: plots/model_eyes.png

Channel
-------

The bundle is a 2×2 stacked stripline, symmetric under both mirrors, so ZY has the Hadamard
eigenvectors at every frequency (the model's angle to T is 5·10⁻¹⁰ degrees). Loss is
R(f) = Rdc + Rs·√f with Rdc 190 Ω/m and Rs 0.0123 Ω/(m·√Hz), and G = ωC·tanδ with tanδ 0.015. The board
does not move with the die corner. The SPICE ladder (``channel/channel.sp``) is written by
``python -m model.ladder`` from the same matrices, with 44 coupled sections, and ``tests/test_channel.py``
checks it against the analytic transfer.

.. list-table:: Modes at 8 GHz over 30 mm (model, ``python -m model.channel``)
   :header-rows: 1

   * - mode
     - Z
     - group delay
     - pulse peak
     - loss
     - conductor
     - dielectric
   * - t0
     - 151.8 Ω
     - 186.15 ps
     - 210.05 ps
     - 1.73 dB
     - 1.10 dB
     - 0.62 dB
   * - t1, t3
     - 49.9 Ω
     - 186.83 ps
     - 209.75 ps
     - 3.99 dB
     - 3.36 dB
     - 0.61 dB
   * - t2
     - 29.7 Ω
     - 186.90 ps
     - 208.95 ps
     - 6.29 dB
     - 5.65 dB
     - 0.60 dB

The mean modal loss is 4.00 dB at 8 GHz, 85 % of it in the conductors. The modal delay spread is 1.1 ps
on pulse peaks and 0.74 ps in group delay at 8 GHz, within the 4 ps the shared sampling clock allows.
The clock line is a 70.0 Ω line with 3.03 dB at 8 GHz and 190.8 ps. Line 3 carries 12 ps of extra,
uncoupled length in its breakout at the RX end.

The neighbouring bundles sit 3.5 line pitches away (bundle pitch 4.5 line pitches), which couples their
near lines to the bundle with kL 0.0025 and kC 0.0018. The model's estimate of aggressor crosstalk at the
slicer at ss, for ±55 mV aggressors and a receive gain of 3, is 4.1 mV on t0 and under 2.7 mV on the
other bits.

.. image:: plots/channel_loss.png

Residual decoded crosstalk
   The model's peak crosstalk share with the modal termination is 10 to 17 % of a bit's swing (15 % at
   rscale 1), above the 5 % stretch row. Most of it is mode conversion at line 3's uncoupled breakout.

Transmitter
-----------

Each line's current is I0 + Σk IU·(1 + T_jk·d_k): four ``tx_cell`` per line steer 2·IU = 1.0 mA from a
PMOS source into the line or into ground, and ``tx_bias`` adds the floor I0 = 0.25 mA. The clock line has
four cells of one sign and a floor of 1.10 mA, so that its mean at the receiver (35 Ω) equals the data
lines' mean (70 Ω in parallel with the 151.8 Ω t0 termination). ``tx_bias`` holds I·R constant against
a replica cell and a resistor of the same kind. The half-rate ``tx_mux2`` puts d0 out while CK_I is high
and d1 while it is low. The select codes of ``tx_sel`` are 00 own bit, 01 training bit, 10 hold on and
11 hold off.

.. list-table:: Transmitter at tt (schematic, ``tclsh benches/tx.tcl tt``)
   :header-rows: 1

   * - figure
     - bit 0
     - bit 1
     - bit 2
     - bit 3
     - clock line
   * - delay from the clock edge to the line current (ps)
     - 67.9
     - 69.3
     - 69.3
     - 69.1
     - 69.2
   * - pad edge 20-80 %, mean (ps)
     - 16.7
     - 8.1
     - 7.2
     - 8.1
     - 8.3
   * - swing on every line, peak to peak (mV)
     - 46.3
     - 28.9
     - 20.9
     - 28.9
     - 153.1

The quiet data lines sit at 107.8 mV and the clock line at 107.7 mV. IU × rscale moves by −1.0 % and
+0.8 % at rscale 0.8 and 1.2. The transmitter draws 17.3 mW, of which 15.5 mW is cells, floors and bias.
Bit 0's pad edge misses the 10 ps budget, because its mode sees 47.9 Ω against about 170 fF per line.

Receiver
--------

The receiver works at a low common mode: every stage has PMOS inputs and resistor loads to ground, and
each block biases its tails from a diode and a resistor of the same kind, so swings hold over the
resistor spread.

.. list-table:: Deskew and clock path (schematic, ``tclsh benches/deskew.tcl CORNER``)
   :header-rows: 1

   * - figure
     - tt
     - ss_hot
     - ss_cold
   * - largest step between codes (ps)
     - 1.12
     - 1.08
     - 1.08
   * - range, code 31 less code 0 (ps)
     - 33.0
     - 29.2
     - 29.1
   * - bandwidth at codes 0 / 15 / 31 (GHz)
     - 10.1 / 6.5 / 4.9
     - 13.3 / 7.0 / 5.2
     - 12.6 / 7.0 / 5.3
   * - line buffer DC gain
     - 1.38
     - 0.012
     - 0.099
   * - clock path less data path at code 15 (ps)
     - 1.5
     - 0.9
     - 1.1

The line buffer's gain collapses at the slow corners, so the lane meets its rows at tt only for now
(see the design failures).

.. list-table:: Decoder per mode (schematic, ``tclsh benches/decoder.tcl tt``)
   :header-rows: 1

   * - mode
     - rshunt
     - rdeg
     - cdeg
     - DC gain per input
     - peaking at 8 GHz
     - output noise to 20 GHz
   * - t0
     - 940 Ω
     - 1160 Ω
     - 28 fF
     - 0.33
     - 2.6 dB
     - 0.76 mV rms
   * - t1, t3
     - 1.65 kΩ
     - 570 Ω
     - 120 fF
     - 0.56
     - 2.8 dB
     - 0.94 mV rms
   * - t2
     - 40 kΩ
     - 950 Ω
     - 160 fF
     - 0.80
     - 3.4 dB
     - 1.33 mV rms

.. list-table:: Slicer, trim and clock converter at tt (schematic, ``tclsh benches/slicer.tcl tt``)
   :header-rows: 1

   * - figure
     - value
   * - offset at trim code 32, even / odd slicer
     - −0.03 / 0.22 mV
   * - trim step, mean / largest
     - 1.46 / 1.53 mV
   * - trim range
     - ±45.5 mV
   * - clock to q, 2 mV input
     - 37.5 ps
   * - sampling instant after ck rising at the slicer
     - 11.8 ps
   * - ``rx_c2c`` delay and duty error
     - 30.3 ps, 0.75 ps

The reference ``rx_ref`` follows the clock line's mean with −0.13 mV error, 0.11 mV of ripple and 3.0 ns
of settling at tt (schematic, ``tclsh benches/ref.tcl tt``). At ss_hot it misses all three budgets
(1.54 mV, 0.75 mV and 5.5 ns).

Lane
----

The lane bench (``tclsh benches/lane.tcl CORNER [KEY=VALUE ...]``) drives a 127-bit PRBS7 on each
decoded bit, at four phases of one sequence, through the transmitter, pads, channel and receiver, with
the four aggressor lines toggling their own PRBS. It simulates 210 bit times per line in one transient
and compares every decision after 4 ns with the bits sent, which leaves 139 compared bits on each
decoded bit at tt. The 4 ns cover the reference, which starts from the clock line's static level, and
the 60 UI that the TX bias may take once traffic starts.

Until the controller trains on the model, the bench takes its codes from block runs at the same
corner, with no eye scan:

- deskew: each data line's arrival at its RX pad for a current step, and the line buffer's delay per
  code. The latest line (line 3, with its 12 ps of extra length) sits at code 4, so that the data can
  still move earlier, and every other line is later by its lead on it.
- centring: the clock path's delay per code, from the clock line's 8 GHz tone at its RX level through
  ``rx_clkbuf``, ``rx_c2c`` and eight slicers to the slicer's sampling instant, against each bit's data
  path, from each line's step through ``rx_linebuf`` at its deskew code and the bit's ``rx_decoder``.
  The code puts the sampling instant on the four bits' mean eye centre. Only where the clock path's
  range runs out do the deskew codes move earlier together.
- trims: the slicer bench's mean offset.

The operating point comes by Newton from nodesets. The transmitter and receiver bundles find their own
operating points first, and the lane takes their solutions as nodesets. The transient starts from the
lane's solution, with the trapezoidal rule and a 2 ps largest step.

.. list-table:: Lane at tt (schematic, ``tclsh benches/lane.tcl tt``)
   :header-rows: 1

   * - bit
     - errors
     - bits compared
     - eye at the sampling instant
     - eye width
     - eye centre after the sampling instant
     - EOF
   * - 0 (t0)
     - 0
     - 139
     - 51.4 mV
     - 0.82 UI
     - 2.8 ps
     - 0.88
   * - 1 (t1)
     - 0
     - 139
     - 49.1 mV
     - 0.90 UI
     - 3.3 ps
     - 0.87
   * - 2 (t2)
     - 0
     - 139
     - 22.9 mV
     - 0.77 UI
     - 9.2 ps
     - 0.67
   * - 3 (t3)
     - 0
     - 139
     - 49.7 mV
     - 0.90 UI
     - 2.9 ps
     - 0.86

The codes at tt are deskew 18, 18, 4 and 18 for lines 1 to 4, centring 25 and trim 32. The block runs
put the four eye centres within 2.2 ps of the sampling instant, and the lane shows them 2.8 to 9.2 ps
later (see the design failures). The lane draws 17.2 mW in the transmitter and 13.7 mW in the receiver,
0.483 pJ per decoded bit. The TX current is 24.58 mA at both ends of the compared window (0.013 %
change). A run of 556 bits shows that the lane works, not its error rate.

.. image:: plots/lane_eyes_tt.png

.. list-table:: Cost of the lane bench (schematic, ngspice's own CPU time, ``tclsh benches/lane.tcl CORNER``)
   :header-rows: 1

   * - corner
     - block runs
     - operating point
     - transient
     - per UI
     - whole bench
   * - tt
     - 144 CPU-s
     - 5.9 CPU-s
     - 520 CPU-s
     - 2.48 CPU-s
     - 672 CPU-s
   * - ff_cold
     - 150 CPU-s
     - 7.6 CPU-s
     - 551 CPU-s
     - 2.62 CPU-s
     - 710 CPU-s
   * - ss_hot
     - 129 CPU-s
     - 3.9 CPU-s
     - 466 CPU-s
     - 2.22 CPU-s
     - 601 CPU-s

Every corner stays within the budget of 25 CPU-minutes (1,500 CPU-s). The first lane took about 8 CPU-s
per UI, a 112 UI eye scan and a held-transient operating point of 12 to 23 minutes. CPU time grows
with the machine's load: under ``signoff sim signoff/amamode.toml lane --corner tt``, which runs the
doubled-load lane beside it on a shared machine, the tt lane took 3.68 CPU-s per UI and 1,061 CPU-s
in all, and the doubled-load lane (wirex=2) 3.50 CPU-s per UI and 1,037 CPU-s. The doubled-load lane
is error-free over 556 bits, with a worst eye of 20.9 mV at the sampling instant and 0.74 UI. The operating point alone takes 7.4 CPU-s at
ss_cold, and 10.4 to 15.2 CPU-s at the four crossed corners (ss_cold with vdd=0.735, ff_cold with
vdd=0.665 temp=105, ss_hot with rscale=1.2 cscale=0.8, ff_cold with rscale=0.8 cscale=1.2), always by
Newton on the lane.

At ff_cold the clock path is 11 ps shorter than at tt. With the centring at code 31 and the data moved
four codes earlier, the block runs still put the eye centres 7 to 11 ps after the sampling instant, and
the decoder outputs swing ±0.4 V differentially against ±0.05 V at tt. Bit 0 is error-free with its
eye centre 13.7 ps after the sampling instant, and bits 1 to 3 have closed eyes and 47 errors in 560
bits (``tclsh benches/lane.tcl ff_cold``). At ss_hot and ss_cold the line and clock buffers' gain
collapses and the slicers get no clock, so the lane takes no decision there. The bench then centres
at code 15, runs its operating point and transient, prints their cost and fails for want of
decisions.
