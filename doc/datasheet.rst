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
uncoupled length in its breakout at the TX end, and the SPICE ladder places it there.

The neighbouring bundles sit 3.5 line pitches away (bundle pitch 4.5 line pitches), which couples their
near lines to the bundle with kL 0.0025 and kC 0.0018. The model's estimate of aggressor crosstalk at the
slicer at ss, for ±55 mV aggressors and a receive gain of 3, is 4.1 mV on t0 and under 2.7 mV on the
other bits.

.. image:: plots/channel_loss.png

Residual decoded crosstalk
   With line 3's extra length at the TX end and each bit's own cell current, the model's peak
   crosstalk share with the modal termination is 5.3 to 6.9 % of a bit's swing over rscale 0.8 to
   1.2, above the 5 % stretch row (``python -m model.transmit``). With the extra length at the RX end
   it is 10 to 20 %, most of it mode conversion at line 3's uncoupled breakout.

Line 3's extra length at either end
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The module can place line 3's 12 ps of uncoupled extra length at either end of the bundle. At the RX
end the receiver's deskew removes the delay, but the stub (57.3 Ω) reflects into a network that
presents 151.8 Ω to t0 and 29.7 Ω to t2, so line 3's pad voltage is no clean delay of the others. At
the TX end the stub sits behind line 3's 70 Ω source termination, which absorbs its reflections, and
lines 1, 2 and 4 are launched 12 ps later so that the four lines reach the bundle aligned. The model
places the stub at either end (``python -m model.ladder --stub tx --output PATH`` writes the ladder
with the TX-end stub).

Every bit with the same cell current (IU = 0.5 mA) starves t2, because mode k launches into
Zk ∥ 70 Ω (20.9 Ω for t2 against 47.9 Ω for t0). The cell currents are therefore set per bit, with
IU0 + IU2 = IU1 + IU3, so that a held line with the cells of bits 0 and 2 on and those of bits 1
and 3 off carries exactly the traffic mean. ``python -m model.transmit`` chooses them: it maximises
the worst decoded pad eye over rscale 0.8 to 1.2 with the stub at the TX end, with the RX peak line
voltage held to that of equal currents (167.7, 169.4 and 170.3 mV at rscale 0.8, 1.0 and 1.2) and
the peak decoded crosstalk share within 7 %. Without that cap the search starves bit 0 and leaves
8 to 10 % of crosstalk. It gives 0.294, 0.524, 0.755 and 0.524 mA on t0 to t3 at rscale 1.

.. list-table:: Worst decoded pad eye and peak crosstalk share, rscale 0.8 / 1.0 / 1.2 (model, ``python -m model.transmit``, at the RX pads, ideal codec, no receiver)
   :header-rows: 1

   * - stub end
     - cell currents (mA)
     - worst pad eye (mV)
     - peak crosstalk share (%)
   * - RX, deskewed at the RX
     - 0.5 on every bit
     - 28.6 / 25.5 / 21.3 (bit 2)
     - 13.6 / 15.0 / 16.7
   * - RX, deskewed at the RX
     - 0.294 / 0.524 / 0.755 / 0.524
     - 44.6 / 44.6 / 37.9
     - 20.1 / 19.9 / 20.4
   * - TX, launched 12 ps apart
     - 0.5 on every bit
     - 33.9 / 30.3 / 25.5 (bit 2)
     - 4.3 / 4.2 / 4.8
   * - TX, launched 12 ps apart
     - 0.294 / 0.524 / 0.755 / 0.524
     - 52.7 / 47.3 / 40.3 (bit 2)
     - 6.9 / 5.4 / 5.3

With both changes the worst pad eye is at least 40 mV over the passive spread, against 21 to 29 mV
today. The unequal currents raise the crosstalk share because bit 2 then carries more of the swing.
A module whose extra length is at the RX end is served by the RX deskew at the crosstalk cost shown.

Transmitter
-----------

Each line's current is I0 + Σk IU_k·(1 + T_jk·d_k). Four ``tx_cell`` per line, one for each bit, steer
2·IU_k from a PMOS source into the line or into ground, and ``tx_bias`` adds the floor I0 = 0.25 mA.
Each bit has its own weight, so that the mode with the lowest load gets the most current: IU_k is
0.30, 0.525, 0.75 and 0.525 mA on t0 to t3 at tt. The clock line has four cells of one sign with
IU = 0.5 mA and a floor of 1.25 mA, so that its mean at the receiver (35 Ω) equals the data lines'
mean (70 Ω in parallel with the 151.8 Ω t0 termination, 112.6 mV at tt). The half-rate ``tx_mux2``
puts d0 out while CK_I is high and d1 while it is low. Each cell takes its drive from its own
``tx_sel`` through a ``tx_dly``, and the four cells of a line share that line's launch code.

Every cell is a whole number of fingers of one unit, an 8-fin source finger with a 12-fin finger of
each switch, which is also the replica in ``tx_bias``. Each cell's common node therefore sits where
the replica's does, and its current is its finger count times the replica's at every corner. The
switches are 1.5 times the source's fins, so that every source keeps a Vsd above its overdrive
(about 0.21 V at ss_hot) with the line at its peak. Each switch driver has about 10 pull-down fins
for every 128 switch fins, and pull-ups of twice that, so that every switch gate moves alike. The
clock cells have the same unit, because a clock cell with another switch ratio would move apart from
the data cells over the corners, and the clock mean with it.

.. list-table:: Cell sizes
   :header-rows: 1

   * - figure
     - bit 0
     - bit 1
     - bit 2
     - bit 3
     - clock line
   * - IU at tt (mA)
     - 0.30
     - 0.525
     - 0.75
     - 0.525
     - 0.50
   * - source fingers of 8 fins
     - 12
     - 21
     - 30
     - 21
     - 20
   * - fingers of 12 fins on each switch
     - 12
     - 21
     - 30
     - 21
     - 20
   * - switch driver pull-down fins (pull-ups twice that)
     - 11
     - 20
     - 28
     - 20
     - 19

Modes
~~~~~

Each cell has its own ``tx_sel``, whose codes are 00 own bit, 01 training bit, 10 hold on and 11 hold
off. A held line keeps the cells of bits 0 and 2 on and those of bits 1 and 3 off. Because bits 0 and
2 have as many fingers as bits 1 and 3 (12 + 30 = 21 + 21), a held line carries I0 + IU0 + IU1 + IU2 +
IU3, the traffic mean, by a ratio of like devices.

.. list-table:: Select codes of the four cells of a line, bits 0 to 3
   :header-rows: 1

   * - mode
     - codes
     - line current
   * - traffic
     - 00 00 00 00
     - I0 + Σk IU_k·(1 + T_jk·d_k)
   * - training, the line under training
     - 01 01 01 01
     - I0 + 2·Σk IU_k when the training bit is 1, I0 when it is 0
   * - held: every line in quiet mode, every other line in training
     - 10 11 10 11
     - I0 + 2·(IU0 + IU2) = I0 + Σk IU_k

Bias
~~~~

``tx_bias`` holds I·R constant. A replica of one cell finger (an 8-fin source and a 12-fin switch)
drives 4.02 kΩ, and a PMOS-input amplifier compares its drop with 2/7 of the supply from a divider of
the same resistor kind. The amplifier drives a 384-fin NMOS sink into a diode-connected PMOS of a fifth
of a clock cell's source, which sets vbp with about 0.2 mA. With 0.5 pF from vbp to vdd, the diode
holds vbp at its own 1/gm, so the kick of the twenty sources dies within a few hundred picoseconds, and
the loop only trims the diode's current. The compensation is 150 fF in series with 2 kΩ at the
amplifier's output. Each floor is a 5-finger source with a 5-finger cascode of the cells' switch unit,
and the clock floor has 25 of each.

A start-up path keeps the bias out of the state in which no cell conducts. A 2-fin sense device on vbp
holds start_gate high while the cells run. With no cell current, a 400 kΩ resistor pulls start_gate low
and a start device drives the sink on. The transmitter bench checks this with a power-up from every
node at 0 V, vdd ramped in 1 ns, in quiet mode with the clocks stopped.

.. list-table:: Bias at each corner (schematic, ``tclsh benches/tx.tcl CORNER``)
   :header-rows: 1

   * - figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - IU × rscale, bits 0 / 1 / 2 / 3 (mA)
     - 0.300 / 0.524 / 0.749 / 0.524
     - 0.283 / 0.495 / 0.707 / 0.495
     - 0.284 / 0.496 / 0.709 / 0.496
     - 0.315 / 0.551 / 0.788 / 0.551
   * - IU × rscale of the clock cells (mA)
     - 0.499
     - 0.471
     - 0.473
     - 0.525
   * - I0 × rscale, clock floor × rscale (mA)
     - 0.250, 1.248
     - 0.236, 1.179
     - 0.236, 1.182
     - 0.263, 1.313
   * - change of IU × rscale at rscale 0.8 / 1.2
     - −0.06 / +0.05 %
     - −0.43 / +0.24 %
     - −0.07 / +0.05 %
     - −0.03 / +0.03 %
   * - loop crossover, phase margin, gain at 100 kHz
     - 413 MHz, 72°, 40 dB
     - 127 MHz, 83°, 26 dB
     - 233 MHz, 79°, 37 dB
     - 814 MHz, 57°, 45 dB
   * - power-up, supply within 1 % of its end value
     - 2.9 ns
     - 5.6 ns
     - 4.5 ns
     - 2.4 ns
   * - vbp, which is also the sink's Vds (mV)
     - 313
     - 232
     - 221
     - 377
   * - amplifier tail Vsd (mV)
     - 200
     - 207
     - 163
     - 219
   * - replica source Vsd (mV)
     - 335
     - 277
     - 262
     - 389
   * - lowest cell source Vsd, quiet / under traffic (mV)
     - 337 / 275
     - 280 / 191
     - 264 / 209
     - 391 / 325
   * - lowest floor source Vsd under traffic (mV)
     - 334
     - 278
     - 262
     - 388

The I·R set point is 2/7 of the supply, so IU × rscale follows vdd (0.95 times its tt value at
0.665 V and 1.05 times at 0.735 V). The bench checks each bit's IU × rscale against its weight within
5 % at tt and 12 % elsewhere. The lowest cell source Vsd under traffic is a transient minimum, taken
while a switch pair changes over. Between changes every source keeps at least the quiet figure.

Operating point and settling
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Every operating point of the transmitter bench comes from Newton alone. The bench derives the level of
every logic node from the bundle's transistors by a switch-level pass, and the bias, cell and line
voltages from its bias run, and writes them as ``.nodeset``. Each latch that holds takes the level
that the other clock phase would have loaded, a level passed by a PMOS (a 0) or an NMOS (a 1) is set a
leakage drop from the rail, and a stack node between two off devices is left free. gmin stepping,
source stepping and ngspice's transient operating point are off, and every deck has 1 TΩ from each
node to ground so that the nodes that float at 0 °C leave no singular matrix. If Newton fails, the
bench fails. For a study you can start every deck from the same values as ``.ic``, held for 8 ns,
with ``op=held``. The short form (``tclsh benches/tx.tcl CORNER short``) stops after the bias, the
power-up and the quiet, traffic and training operating points, prints the Vsd of every cell source,
floor source and the amplifier tail at each of them, and runs in about a minute.

To measure settling, the bench starts from the quiet operating point with the clocks stopped. Half a
clock period before the first clock edge, the selects leave quiet mode for the own bits, and the four
bits run PRBS7 from their 100 Ω sources with 10 ps edges for 194 UI. The supply is averaged over each
125 ps clock period from the first clock edge. The final value is the mean over 128 UI after the first
64 UI, and the change over that window is the slope of a straight line fitted to it.

.. list-table:: Traffic from the quiet operating point (schematic, ``tclsh benches/tx.tcl CORNER``)
   :header-rows: 1

   * - figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - cells, floors and bias within 1 % of final (UI, budget 60)
     - 0
     - 152
     - 0
     - 0
   * - whole supply, fitted change over the counted window (budget ±1 %)
     - +0.37 %
     - +0.30 %
     - +0.34 %
     - +0.03 %
   * - cells, floors and bias, fitted change over the counted window
     - +0.00 %
     - −0.06 %
     - −0.02 %
     - −0.01 %
   * - whole supply, largest less smallest period average
     - 13.4 %
     - 9.6 %
     - 10.7 %
     - 15.4 %
   * - vbp ripple, peak to peak (mV)
     - 4.4
     - 2.5
     - 2.6
     - 6.0
   * - whole supply once settled, with the launch delays (mA)
     - 28.96
     - 32.73
     - 32.81
     - 26.42
   * - power once settled: total, with the launch delays (mW)
     - 20.27
     - 21.76
     - 21.82
     - 19.42
   * - cells, floors and bias (mW)
     - 16.32
     - 18.22
     - 18.33
     - 15.03
   * - muxes, selects, launch delays and switch drivers (mW)
     - 3.95
     - 3.54
     - 3.49
     - 4.38
   * - clock line mean less the data lines' quiet mean (row ±1 mV)
     - +0.44 mV
     - +0.10 mV
     - +0.55 mV
     - +0.38 mV

The cells', floors' and bias's current is within 1 % of its final value from the first clock period at
every corner, so the bias is settled long before the 60 UI budget. The whole supply's period averages
spread with the data pattern alone, because the muxes, selects and switch drivers switch with the
data, so no bias could hold it within 1 % from one period to the next. The settling time is therefore
read from the part of the supply that vbp sets, and the whole supply is held to the 1 % budget by its
fitted change. The cells, floors and bias are the part of the transmitter that the energy row charges
as "TX cells, floors and bias". The bench's limits at tt are 16.4 mW for them (23.45 mA of design
current: 16.8 mA in the data cells, 1.0 mA in the floors, 4.0 mA in the clock cells, 1.25 mA in the
clock floor and 0.4 mA for the bias) and 2.5 mW for the muxes, selects and switch drivers, which
took 2.64 mW at tt before the launch delays entered the bundle, because the larger cells' drivers
load their selects more. The 20 launch delays add about 1.3 mW. The supply, power and clock mean
rows come from standalone runs with the launch delays, the other rows from the runs before them. At ss_hot the cells',
floors' and bias's period averages spread by 2.3 % with the data pattern, so they leave 1 % for the
last time at 152 UI, while their fitted change over the counted window is −0.06 %.

Line levels
~~~~~~~~~~~

The bench fits each data line's level at the middle of every bit over one PRBS7 period (127 UI after
the first 64) as a mean plus one step for each bit, read a bit's own delay after its clock edge. The
step is the voltage that the bit's cells move that line by, and its sign is the bit's Hadamard sign on
the line. The traffic mean of a line is its time average over the same period, less each bit's step
times its excess of ones over that period, so that it is the mean of balanced traffic. The quiet levels
come from the quiet operating point, and the held levels from the training run, fitted the same way on
the training bit. A quiet or held level more than 0.2 mV from its line's traffic mean fails the bench.

.. list-table:: Each bit's step on every line, 0 to 1 (schematic, ``tclsh benches/tx.tcl CORNER``)
   :header-rows: 1

   * - figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - bit 0, lines 1 / 2 / 3 / 4 (mV)
     - +28.5 / +28.5 / +28.5 / +28.5
     - +26.2 / +25.9 / +26.2 / +25.8
     - +27.1 / +27.1 / +27.1 / +27.1
     - +29.7 / +29.7 / +29.7 / +29.7
   * - bit 1, lines 1 / 2 / 3 / 4 (mV)
     - +31.3 / +31.2 / −31.3 / −31.3
     - +29.0 / +29.0 / −28.9 / −28.9
     - +29.4 / +29.4 / −29.5 / −29.5
     - +32.6 / +32.5 / −32.6 / −32.5
   * - bit 2, lines 1 / 2 / 3 / 4 (mV)
     - +34.8 / −30.5 / +34.8 / −30.5
     - +31.5 / −27.5 / +31.4 / −27.4
     - +32.6 / −28.6 / +32.5 / −28.5
     - +35.4 / −32.3 / +35.4 / −32.2
   * - bit 3, lines 1 / 2 / 3 / 4 (mV)
     - +31.3 / −31.3 / −31.3 / +31.3
     - +28.5 / −29.4 / −29.5 / +28.4
     - +29.4 / −29.5 / −29.5 / +29.4
     - +32.5 / −32.6 / −32.7 / +32.4

.. list-table:: Held and quiet levels against the traffic mean (schematic, ``tclsh benches/tx.tcl CORNER``)
   :header-rows: 1

   * - figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - quiet level of line 1 (mV)
     - 112.45
     - 106.23
     - 106.48
     - 118.23
   * - traffic mean, lines 1 / 2 / 3 / 4 (mV)
     - 112.06 / 112.05 / 112.02 / 112.06
     - 105.61 / 104.89 / 105.07 / 104.88
     - 106.03 / 105.82 / 105.83 / 105.82
     - 117.90 / 117.93 / 117.89 / 117.94
   * - quiet less traffic mean, lines 1 / 2 / 3 / 4 (mV, limit ±0.2)
     - +0.39 / +0.40 / +0.43 / +0.39
     - +0.62 / +1.34 / +1.17 / +1.35
     - +0.45 / +0.66 / +0.65 / +0.66
     - +0.33 / +0.30 / +0.34 / +0.29
   * - held in training less traffic mean, lines 2 / 3 / 4 (mV, limit ±0.2)
     - +0.42 / +0.51 / +0.41
     - +3.19 / +1.95 / +3.20
     - +2.58 / +1.41 / +2.58
     - +0.29 / +0.40 / +0.28

The quiet level is within 0.13 mV of the design mean (112.58 mV) at tt. Bit 2's step is about 4 mV
larger on lines 1 and 3 than on lines 2 and 4, so about 2 mV of common mode moves with bit 2. Every
traffic mean lies below its quiet level, because a cell that switches loses current while its pair
changes over (see the design failures), so the held and quiet checks fail at every corner. The held
lines in training, where the four cells of the trained line switch together, sit 1.4 to 3.2 mV above
the traffic mean at ss_hot and ss_cold.

Launch delay
~~~~~~~~~~~~

``tx_dly`` delays one cell's differential drive by a 5-bit code. One instance is placed between each
``tx_sel`` and its ``tx_cell`` (16 data and 4 clock cells), and the four cells of a line take the same
code. Line 3's 12 ps of extra length sits in its TX breakout, so lines 1, 2 and 4 launch later, and
the clock line runs at the mean of the data codes, so that the block's own delay is common to clock
and data.

Each edge of y or yb starts a ramp. A starved PMOS source, one 8-fin finger of the cell source
biased from vbp, charges the ramp node, which carries five binary-weighted capacitors, each behind
its own NMOS switch. A squarer with a keeper detects the crossing near half the supply. The ramp
started by yb sets a NAND latch and the ramp started by y resets it, so both output edges carry the
same delay, and each crossing also forces the other latch node so that delayed and delayedb switch
together. The step is C·V/I, where C scales with cscale, I with 1/rscale and the threshold with vdd
as the I·R set point does, so the code-dependent delay follows R·C over the corners. A small latch
per side keeps a ramp armed until the output latch holds its edge, so a lone bit keeps charging after
its input returns. A 1 fF capacitor on each starved node gives every code the same head start.

.. list-table:: tx_dly ports
   :header-rows: 1

   * - port
     - direction
     - function
   * - y, yb
     - in
     - CMOS drive from ``tx_sel``
   * - code0 … code4
     - in
     - delay code, CMOS levels, code4 is the most significant bit
   * - vbp
     - in
     - cell source bias from ``tx_bias`` (16 fins of gate per instance)
   * - delayed, delayedb
     - out
     - CMOS drive to the cell's y and yb
   * - vdd, vss
     - supply
     -

The testbench (``tclsh benches/txdly.tcl CORNER``) drives a ``tx_sel`` through 100 Ω with 10 ps edges
and loads the block with a ``tx_cell`` on line 1 of a bundle stand-in (``term70`` and ``pad_esd`` on
every pad, ``rx_termnet``, floors and vbp from a ``tx_bias``). A second cell, driven by its own select
without a delay, serves as the reference. Every code runs a pattern of 14 bits that contains a lone
one and a lone zero. The delay of a code is the mean of three rises and three falls, from the block's
input crossing to the line current's midpoint. The drift is the change of the code nearest 12 ps at
tt (code 13), against a tt run in the same bench. With the word ``lane`` the bench gives only the
delays of the lane's codes, which the lane reads for its launch codes.

.. list-table:: Launch delay at each corner (schematic, ``tclsh benches/txdly.tcl CORNER`` under CI's ``signoff run``, rows launch_step, launch_range and launch_drift)
   :header-rows: 1

   * - figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - largest step (ps)
     - 1.03
     - 1.11
     - 1.10
     - 0.97
   * - range, code 31 less code 0 (ps)
     - 29.0
     - 24.1
     - 27.9
     - 27.5
   * - delay at code 0, input to line current (ps)
     - 76.5
     - 104.0
     - 96.1
     - 61.8
   * - code 13 above code 0 (ps)
     - 12.24
     - 12.54
     - 12.70
     - 11.65
   * - drift of code 13 against tt (ps)
     - 0
     - +0.30
     - +0.46
     - −0.59
   * - 10-90 % rise / fall at the cell's driver inputs (ps)
     - 17.9 / 19.3
     - 25.6 / 25.9
     - 20.5 / 22.4
     - 14.9 / 16.1
   * - pad edge, 20-80 %, with the reference cell's (ps)
     - 11.0 (11.0)
     - 13.8 (13.4)
     - 11.5 (11.4)
     - 11.2 (11.2)
   * - power, 8 Gb/s alternating / 8 GHz tone (mW)
     - 0.077 / 0.153
     - 0.072 / 0.144
     - 0.070 / 0.141
     - 0.084 / 0.167
   * - lowest starved source Vsd at the crossing (mV)
     - 235
     - 169
     - 169
     - 301
   * - ngspice CPU-s of the bench under CI's load
     - 295
     - 368
     - 403
     - 382

The crossings (``tclsh benches/txdly.tcl ss_cold vdd=0.735`` and so on, run once outside CI) keep the
step within 0.98 ps, the range at 25.9 ps or more and the drift within 0.78 ps. Against a cell driven
by its select alone, the block adds 47 ps at code 0 at tt (39 to 62 ps over the corners), common to
clock and data. The pad edge at the slow corners comes from the cell and the pad, not from the block.
The table's figures are for a select driven from an ideal source. Behind the bundle's own mux at
ss_hot, lone bits at the highest codes are lost and the delay falls there, so the step and range
budgets fail at ss_hot, and trained codes are kept low. The bench's missed budgets (the pad edge, which
the reference cell shares) are printed as notes, so that its figures reach sign-off.

Timing and edges
~~~~~~~~~~~~~~~~

.. list-table:: Transmitter at tt (schematic, ``tclsh benches/tx.tcl tt``)
   :header-rows: 1

   * - figure
     - bit 0
     - bit 1
     - bit 2
     - bit 3
     - clock line
   * - delay from the clock edge to the line current (ps)
     - not measured
     - 75.0
     - 78.9
     - 75.0
     - 74.4
   * - pad edge 20-80 % into runs, mean / worst (ps)
     - not measured
     - 8.7 / 8.9
     - 7.7 / 7.8
     - 8.8 / 9.0
     - 8.4

The bench measures delays and edges over 40 UI after the first 64 UI of traffic. Each level is sampled
a unit after the middle of the longest run of that level, and a pad edge is timed only into a run of
two or more bits, with both crossings searched around the edge's own 50 % crossing. Bit 2's cells are
the largest, and their drivers load its selects most, so bit 2 is about 4 ps later than bits 1 and 3
at tt. Bit 0's delay and edge are not given, because each change of bits 1 to 3 moves all four lines
together by up to 10 mV for about two UI, and bit 0's 28.5 mV step at tt is too small for its crossing
and its 20-80 % levels to stay clear of that. The muxes' edges at the select inputs are 7.8 to 8.0 ps
at tt. The training line's worst pad edge is 15.0 ps at tt against 10 ps.

Crossed corners
~~~~~~~~~~~~~~~

The bench takes KEY=VALUE settings after the corner (process, vdd, temp, rscale, cscale, wirex), so
you can run it where process, supply, temperature and passives disagree, for example ``tclsh
benches/tx.tcl ss_cold vdd=0.735 rscale=0.8``. Each crossed corner runs in its own folder. The short
form ran once at each crossing below, outside CI, with the launch delays in the bundle, and missed no
budget.

.. list-table:: Transmitter at crossed corners (schematic, ``tclsh benches/tx.tcl CORNER short KEY=VALUE``)
   :header-rows: 1

   * - figure
     - ss, 0 °C, 0.735 V
     - ff, 105 °C, 0.665 V
     - tt, rscale 0.8, cscale 1.2
     - tt, rscale 1.2, cscale 0.8
   * - IU2 × rscale (mA)
     - 0.786
     - 0.716
     - 0.749
     - 0.749
   * - bias loop crossover, phase margin
     - 317 MHz, 76°
     - 378 MHz, 69°
     - 334 MHz, 75°
     - 499 MHz, 68°
   * - power-up settled (UI)
     - 58
     - 44
     - 54
     - 34
   * - lowest cell source Vsd: quiet, traffic, training (mV)
     - 322, 328, 329
     - 360, 370, 370
     - 319, 325, 326
     - 351, 357, 357

Receiver
--------

The receive data path is current-mode from the line buffer's first stage to the decoders, so no
stage's load voltage is bounded by the input of the stage after it. Each stage's output level is set
for the input that it drives, and the slow corners keep every tail in saturation without a
common-mode loop in the line buffer.

``rx_linebuf`` takes the line against ``ref`` with a weak-inversion PMOS pair (208 fins a side at
l = 42 nm) on a split tail of 170 fins a side, with 100 Ω of source degeneration and a 250 fF zero
near 6.4 GHz. The pair drives NMOS diodes at the bias density, and NMOS bleed sinks take half of the
tail current there, so every later stage runs at half the current with the whole signal. Stage 2 is
NMOS mirrors into PMOS diodes, stage 3 PMOS mirrors into NMOS diodes, and stage 4 NMOS mirrors at
twice the current into PMOS diodes. A 150 Ω resistor puts ``outp`` and ``outn`` below those diodes, so
that the decoder pairs keep the drop across their tails. A constant-gm reference (ln 4 over 2.2 kΩ)
biases every tail, so the diode nodes' gm, and with it the delay of a switched unit, follows the
resistor rather than the process corner. The 31 deskew units sit on the first three diode nodes
(11, 10 and 10 units a side, binary in ``code[4:0]``). Each ``rx_dlyunit`` is 2.5 fF switched at its
ground end by a 4-fin NMOS.

``rx_decoder`` sums four PMOS pairs (48 fins, split tails of 160 fins) into 1.5 kΩ loads to ground.
NMOS bleed sinks under a common-mode loop take all but about 0.13 mA, and hold the output at 0.19 V for
the slicer's PMOS pair. The decoder has its own copy of the constant-gm reference, so its tails follow
the line buffer's output current. The Hadamard signs are set by wiring. Per mode, ``rdeg`` and
``cdeg`` set the zero and ``rshunt`` trims the gain.

.. list-table:: Decoder settings per bit (``cells/levels/rx_bundle.sp``)
   :header-rows: 1

   * - bit
     - rshunt
     - rdeg
     - cdeg
   * - 0 (t0)
     - 2 kΩ
     - 700 Ω
     - 90 fF
   * - 1 and 3 (t1, t3)
     - 3 kΩ
     - 1.5 kΩ
     - 50 fF
   * - 2 (t2)
     - 20 kΩ
     - 3 kΩ
     - 45 fF

The settings give each bit the largest worst eye over the four corners, which is at ff_cold for
every bit. A larger ``rdeg`` would lower the tails' headroom with a line at its peak, so each bit
keeps its ``rdeg`` and only the trim and the zero were set for the transmitter's bit currents.

``rx_slicer`` is a double-tail comparator with a PMOS input pair of 12 fins and a 4-fin trim pair.
Its latch has 14-fin NMOS and 3-fin PMOS cross-coupled devices on a 45-fin tail, behind 8-fin PMOS
switches driven by the input stage. ``rx_trim`` is a 7-bit R-2R DAC (100 kΩ rungs) whose common mode
is 0.27 vdd, the decoder's output level, with a differential gain of 0.46 into the trim pair. Code 64
is the middle of its range and sits within 0.5 mV of zero at the trim pair, and a higher code lowers
the threshold.

Topology of the first stages
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Three fronts were compared at the slow corners with the same 10 fF load a side, each sized to about
the same power: the current-mode line buffer (all four stages at code 0), two resistor-loaded PMOS
pairs whose outputs sit near 0.1 V for the next pair, and a PMOS pair into resistors at half the
supply followed by an inverter transconductor with common-mode inverters.

.. list-table:: First-stage topologies (schematic, ``tclsh benches/topology.tcl CORNER``)
   :header-rows: 1

   * - candidate
     - gain ss_hot / ss_cold
     - bandwidth (GHz)
     - tail Vsd at the line's peak (V)
     - power (mW)
   * - current-mode
     - 1.50 / 2.71
     - 8.1 / 8.0
     - 0.201 / 0.191
     - 1.21 / 0.91
   * - resistor-loaded
     - 0.29 / 0.48
     - 35.8 / 35.2
     - 0.138 / 0.120
     - 0.85 / 0.85
   * - inverter-based
     - 3.83 / 7.45
     - 4.8 / 4.4
     - 0.173 / 0.151
     - 0.74 / 0.67

The current-mode front is used. The resistor-loaded pairs lose their gain at the slow corners,
because each load voltage is bounded by the next pair's input. The inverter-based front has more gain
times bandwidth, but its gain follows the inverters' self-gain (twice as much at ss_cold as at
ss_hot), its input must sit at the inverters' trip point (0.31 V against 0.33 V here), and its
output at half the supply would need NMOS decoder pairs. In the current-mode front the mirrors'
current gain is a ratio of devices and every level is a diode's, so it needs no common-mode loop.

Operating levels
~~~~~~~~~~~~~~~~

The line's positive peak is its mean plus 60 mV (0.171 V).

.. list-table:: Headroom (schematic, ``tclsh benches/deskew.tcl CORNER``, V)
   :header-rows: 1

   * - device
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - stage 1 tail Vsd, balanced / line at its peak
     - 0.289 / 0.259
     - 0.228 / 0.201
     - 0.220 / 0.191
     - 0.338 / 0.309
   * - stage 1 pair Vsd, balanced
     - 0.139
     - 0.145
     - 0.141
     - 0.141
   * - decoder tail Vsd, balanced / line at its peak
     - 0.142 / 0.060
     - 0.168 / 0.118
     - 0.133 / 0.058
     - 0.128 / 0.033
   * - slicer pair Vsg as evaluation starts (``benches/slicer.tcl``)
     - 0.510
     - 0.475
     - 0.475
     - 0.545

A line held 60 mV above ``ref`` moves the line buffer's output by about 90 mV, so one decoder tail
keeps only 0.06 V at tt and ss_cold and 0.03 V at ff_cold, where the line buffer's gain also rises by
23 % at 60 mV. A line that stays there is the code's worst case (one line at
I0 alone), and it is where the pulses below gain their crosstalk.

Line buffer and deskew
~~~~~~~~~~~~~~~~~~~~~~

The deskew bench drives the line through its 35 Ω end, takes ``ref`` from ``rx_ref`` on a quiet clock
line, and loads the line buffer with four decoders and a slicer pair. Code 4 is where the latest line
trains and code 15 about where the earliest one does.

.. list-table:: Line buffer and deskew (schematic, ``tclsh benches/deskew.tcl CORNER`` before the clock path's and reference's last changes, and CI's run where marked)
   :header-rows: 1

   * - figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - largest step between codes (ps)
     - 1.43
     - 1.75
     - 1.69
     - 1.20
   * - largest step, under CI's ``signoff run`` on the final cells (ps)
     - 1.43
     - 1.63
     - 1.66
     - 1.22
   * - range, code 31 less code 0 (ps)
     - 34.1
     - 39.5
     - 40.1
     - 28.9
   * - range, under CI's ``signoff run`` on the final cells (ps)
     - 34.1
     - 36.8
     - 39.2
     - 29.4
   * - DC gain
     - 3.01
     - 1.49
     - 2.70
     - 3.36
   * - gain change at 60 mV
     - +3.9 %
     - +5.0 %
     - +1.6 %
     - +23 %
   * - bandwidth at codes 0 / 4 / 15 / 31 (GHz)
     - 9.0 / 7.4 / 5.2 / 3.6
     - 8.6 / 6.6 / 4.4 / 3.0
     - 8.5 / 6.7 / 4.5 / 3.0
     - 9.8 / 8.3 / 6.1 / 4.4
   * - power of one line buffer (mW)
     - 0.87
     - 1.21
     - 0.91
     - 0.73

The deskew rows are met at all four corners. The DC gain misses its 1.5 budget at ss_hot by 0.01,
and the bandwidth misses 12 GHz at code 0 and 10 GHz at the trained codes at every corner (see the
design failures).

Decoder and main cursor
~~~~~~~~~~~~~~~~~~~~~~~

The decoder bench drives four line buffers and the four decoders with the lane's wiring, at deskew
code 4 on every line. The pulses run through the channel model's SPICE ladder with the transmitter's
currents behind 70 Ω, the modal termination and the pads. Bits 0 to 3 carry cell currents of 0.30,
0.525, 0.75 and 0.525 mA, and lines 1, 2 and 4 launch 12 ps after line 3 to make up for its extra
length at the TX end. A pulse is one bit of one mode against all bits low, and its cursor is half
its peak at the decoder output. The eye of a bit is its cursor less the magnitudes of its pre- and
post-cursor and of the other three modes' pulses, each at its peak, so it bounds the eye that the
slicer sees from below.

.. list-table:: Decoder and cursor, bits 0 / 1 / 2 / 3 (schematic, ``tclsh benches/decoder.tcl CORNER``, for example ``tclsh benches/decoder.tcl ss_hot``)
   :header-rows: 1

   * - figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - main cursor (mV)
     - 68.2 / 66.8 / 78.8 / 66.6
     - 23.1 / 21.8 / 25.1 / 21.8
     - 48.9 / 49.1 / 59.5 / 49.0
     - 77.2 / 75.5 / 89.2 / 75.3
   * - pre-cursor (mV)
     - 4.8 / 3.6 / 5.8 / 3.1
     - 1.5 / 1.1 / 1.7 / 1.1
     - 3.8 / 2.7 / 4.4 / 2.7
     - 4.1 / 2.2 / 4.1 / 2.1
   * - post-cursor (mV)
     - 5.6 / 2.2 / 5.1 / 2.5
     - 2.3 / 1.5 / 2.6 / 1.5
     - 5.0 / 3.4 / 5.7 / 3.2
     - 4.5 / 0.9 / 3.8 / 0.5
   * - largest crosstalk (% of the cursor)
     - 11 / 12 / 12 / 12
     - 5 / 12 / 13 / 12
     - 10 / 12 / 13 / 12
     - 28 / 29 / 30 / 29
   * - eye (mV)
     - 35.4 / 37.6 / 40.0 / 37.6
     - 17.0 / 12.0 / 11.2 / 12.0
     - 28.1 / 26.3 / 27.8 / 26.4
     - 8.2 / 9.9 / 5.0 / 10.3
   * - gain from a line to the decoder output
     - 1.54 / 1.36 / 1.45 / 1.36
     - 0.58 / 0.53 / 0.58 / 0.53
     - 1.26 / 1.15 / 1.26 / 1.15
     - 1.87 / 1.63 / 1.72 / 1.63
   * - response at 8 GHz over DC, from line 1 (dB)
     - −1.0 / +1.1 / +2.9 / +1.1
     - −2.3 / −0.6 / +0.9 / −0.6
     - −2.0 / −0.1 / +1.6 / −0.1
     - −0.1 / +2.2 / +4.0 / +2.2
   * - output noise, 10 MHz to 20 GHz (mV rms)
     - 4.78 / 2.84 / 3.73 / 2.84
     - 2.05 / 1.81 / 2.30 / 1.81
     - 3.25 / 2.19 / 2.92 / 2.19
     - 6.88 / 3.26 / 4.26 / 3.26
   * - tail Vsd with line 1 at its peak (V)
     - 0.113 / 0.081 / 0.060 / 0.081
     - 0.133 / 0.123 / 0.115 / 0.123
     - 0.095 / 0.072 / 0.057 / 0.072
     - 0.114 / 0.066 / 0.033 / 0.066
   * - four line buffers and four decoders (mW)
     - 5.80
     - 8.63
     - 6.32
     - 4.73

The worst eye is bit 2's at ff_cold (5.0 mV), where the other three modes' pulses add up to about
75 % of every bit's cursor. The cursor misses its 70 mV budget at the slow corners, and bit 2's noise
misses 1.2 mV at ss_hot (see the design failures).

A decoder that sums currents instead of voltages was compared with these cells. There the line
buffer ends in a PMOS diode, each decoder copies it with unity PMOS mirrors whose drains carry the
Hadamard signs, and each bit's copies meet in 1.5 kΩ loads at 0.19 V, with long NMOS bleed sinks
under the common-mode loop. It removes the decoder pairs' headroom limit and lowers the crosstalk at
ff_cold, but it gives less cursor at the slow corners and more errors in the lane, so the decoder
pairs stay.

.. list-table:: Decoder pairs against current summing, both with equal cell currents (schematic; decoder, deskew and lane benches, the lane on 556 bits; current summing on trial cells)
   :header-rows: 1

   * - figure
     - decoder pairs (used)
     - current summing
   * - bit 2's main cursor, tt / ss_hot / ss_cold / ff_cold (mV)
     - 54 / 16 / 39 / 65
     - 46 / 13 / 28 / 73
   * - largest crosstalk, tt / ss_hot / ss_cold / ff_cold (%)
     - 30 / 30 / 29 / 69
     - 28 / 27 / 28 / 43
   * - least headroom with a line at its peak, ss_hot / ss_cold (V)
     - 0.118 / 0.058 (decoder tail)
     - 0.158 / 0.098 (bleed sink)
   * - lane errors, ss_hot / ff_cold
     - 10 / 3 (CI's run)
     - 28 / 5 (``tclsh benches/lane.tcl CORNER``)

At ss_hot the summing node needs a bleed sink that carries about the copies' whole DC current at
0.19 V, and its drain conductance then takes as much gain as the pairs' drains did. The loss that
sets the slow-corner cursor is in the line buffer's mirror chain, which delivers 0.59 of its tt
signal current at ss_hot (see the design failures).

Slicer and trim
~~~~~~~~~~~~~~~

The slicer bench runs eight slicers on ``rx_c2c`` with ramps, a sliding edge and trim codes across
the range. Its offset step holds four line buffers and four decoders over 16 fixed seeds, each device
shifted by 15 mV/√fins, and adds the slicer pair's own Pelgrom estimate. ``rx_ref`` stays nominal
there, because bits 1 to 3 cancel its error.

.. list-table:: Slicer and trim (schematic, ``tclsh benches/slicer.tcl CORNER``, and ``CORNER wirex=2`` for the wirex 2 rows)
   :header-rows: 1

   * - figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - trim step, mean / largest (mV)
     - 1.75 / 1.78
     - 1.80 / 1.94
     - 1.85 / 1.96
     - 1.75 / 1.85
   * - trim range around code 64 (mV)
     - ±108.7
     - ±113.7
     - ±114.4
     - ±109.0
   * - path offset sigma, worst bit, with the slicer pair (mV)
     - 18.6
     - 10.7
     - 16.0
     - 21.3
   * - trim half-range over that sigma
     - 5.83
     - 10.6
     - 7.15
     - 5.12
   * - sampling instant after ck rising (ps)
     - 10.4
     - 15.5
     - 13.8
     - 7.8
   * - sampling instant after ck rising, wirex 2 (ps)
     - 11.7
     - 16.1
     - 14.5
     - 10.0
   * - clock to q, 2 mV input (ps)
     - 37.1
     - 54.8
     - 52.7
     - 26.4
   * - clock to q, 2 mV input, wirex 2 (ps)
     - 39.5
     - 59.3
     - 56.7
     - 27.7
   * - eight slicers with their clock inverters (mW)
     - 0.83
     - 0.82
     - 0.73
     - 0.93

The trim covers ±5 sigma at every corner, and its largest step (1.96 mV, at ss_cold) leaves 0.04 mV
within the 2 mV step. The sliding edge moves 1.5 ps a cycle, so the sampling instant is known to about
±0.75 ps. It spans 7.7 ps over the corners, all of it untracked CMOS delay.

Clock to q stays under half a period (62.5 ps) at every corner with both wire loads, but only by
3.2 ps at ss_hot with doubled wires. Even a 100 mV input takes about 46 ps there (a single-slicer
scratch run, schematic), so the clock edge into the input stage's tail and the input stage's
charging set most of the delay, and the 2 mV regeneration adds about 12 ps. The latch's reset ends
close to the next rising edge at ss_hot, and the 5-fin resets on dp and dn clear the reset's kick
through the switches before evaluation starts, so a decision leaves no memory for the next one.

The slicer bench ran once at the four crossings as well, outside CI (``tclsh benches/slicer.tcl
ss_cold vdd=0.735`` and so on). Every check passed at each.

.. list-table:: Slicer and trim at crossed corners (schematic, ``tclsh benches/slicer.tcl``)
   :header-rows: 1

   * - figure
     - ss, 0 °C, 0.735 V
     - ff, 105 °C, 0.665 V
     - tt, rscale 0.8, cscale 1.2
     - tt, rscale 1.2, cscale 0.8
   * - trim step, mean / largest (mV)
     - 1.75 / 1.86
     - 1.75 / 1.78
     - 1.75 / 1.78
     - 1.75 / 1.78
   * - trim range around code 64 (mV)
     - ±108.4
     - ±108.7
     - ±108.6
     - ±108.6
   * - path offset sigma, worst bit, with the slicer pair (mV)
     - 17.6
     - 17.6
     - 17.3
     - 19.6
   * - trim half-range over that sigma
     - 6.17
     - 6.19
     - 6.28
     - 5.55
   * - sampling instant after ck rising (ps)
     - 12.4
     - 11.4
     - 11.4
     - 10.4
   * - clock to q, 2 mV input (ps)
     - 44.4
     - 34.7
     - 40.3
     - 33.9
   * - ``rx_c2c`` duty error (ps)
     - 0.77
     - 1.27
     - 0.74
     - 0.95
   * - slicer pair gate drive with the clock high (V)
     - 0.545
     - 0.475
     - 0.510
     - 0.510

Against the named corners, the fast process at 105 °C and 0.665 V samples 3.6 ps later than
ff_cold, and the slow process at 0.735 V 1.4 ps earlier than ss_cold. The passives alone move clock
to q by about ±3 ps around tt.

Receiver crossed corners
~~~~~~~~~~~~~~~~~~~~~~~~

The deskew bench takes KEY=VALUE settings after the corner. Each crossed corner below was run once,
outside CI (``tclsh benches/deskew.tcl ss_cold vdd=0.735``, ``tclsh benches/deskew.tcl ff_cold temp=105
vdd=0.665``, ``tclsh benches/deskew.tcl tt rscale=0.8 cscale=1.2`` and ``tclsh benches/deskew.tcl tt
rscale=1.2 cscale=0.8``).

.. list-table:: Crossed corners (schematic, deskew bench)
   :header-rows: 1

   * - figure
     - ss, 0 °C, 0.735 V, rscale 0.8, cscale 1.2
     - ff, 105 °C, 0.665 V, rscale 1.2, cscale 0.8
     - tt, rscale 0.8, cscale 1.2
     - tt, rscale 1.2, cscale 0.8
   * - largest step (ps)
     - 1.58
     - 1.14
     - 1.47
     - 1.31
   * - range (ps)
     - 37.3
     - 27.1
     - 35.0
     - 31.2
   * - DC gain
     - 2.92
     - 2.61
     - 2.84
     - 3.10
   * - bandwidth at codes 0 / 15 (GHz)
     - 8.9 / 4.7
     - 9.6 / 6.0
     - 9.4 / 5.1
     - 9.0 / 5.5
   * - stage 1 tail Vsd, line at its peak (V)
     - 0.256
     - 0.272
     - 0.244
     - 0.271
   * - decoder tail Vsd, line at its peak (V)
     - 0.075
     - 0.090
     - 0.071
     - 0.051

The deskew rows hold at all four. The bandwidth budgets fail at all four, as at the named corners,
and the decoder tail keeps under 0.1 V when a line stays at its peak. A second run of the same four
crossings on the present cells moved the range by at most 0.36 ps and the step by 0.02 ps, and left
every other figure within its rounding.

The decoder bench ran once at the same four crossings, outside CI (``tclsh benches/decoder.tcl
ss_cold vdd=0.735`` and so on), with the line buffers at their trained deskew codes and each mode's
one-bit pulse through the channel.

.. list-table:: Decoder at crossed corners (schematic, decoder bench)
   :header-rows: 1

   * - figure
     - ss, 0 °C, 0.735 V
     - ff, 105 °C, 0.665 V
     - tt, rscale 0.8, cscale 1.2
     - tt, rscale 1.2, cscale 0.8
   * - main cursor, bits 0 / 1 / 2 / 3 (mV)
     - 82.5 / 59.2 / 52.3 / 58.9
     - 82.6 / 52.9 / 42.4 / 52.7
     - 78.8 / 56.7 / 49.4 / 56.5
     - 98.5 / 66.1 / 55.7 / 65.9
   * - largest crosstalk (%)
     - 28.6
     - 24.5
     - 26.6
     - 32.5
   * - bit 2 output noise (mV rms)
     - 3.44
     - 4.64
     - 3.53
     - 4.54
   * - decoder tail Vsd, balanced (V)
     - 0.153
     - 0.165
     - 0.149
     - 0.138
   * - power of four line buffers and four decoders (mW)
     - 7.68
     - 5.75
     - 7.46
     - 4.75

Every crossing gives every bit a cursor and no stage leaves saturation when balanced. The cursor,
crosstalk and noise budgets fail at every crossing as they do at the named corners, and no crossing
is worse than ss_hot (bit 2's cursor 16 mV there).

Reference
~~~~~~~~~

``rx_ref`` gives the level against which every line is taken, so it must sit on the mean of the data
lines. The clock line's mean equals that mean, and ``rx_ref`` follows it through a two-pole RC filter
near 0.55 GHz (8 kΩ and 36 fF, then 16 kΩ and 16.5 fF with the pair's gate) into a unity-gain loop:

- a 128-fin PMOS pair in weak inversion, loaded by 4 kΩ resistors, with 1 kΩ in each source,
- a mirror stage (a 128-fin PMOS pair at l = 42 nm into a 256-fin NMOS mirror at l = 42 nm),
- an NMOS gain stage with 0.18 pF and 800 Ω of Miller compensation,
- an NMOS source follower at 0.5 mA, with 220 Ω to ground and 0.6 pF on ref.

The filter is built at a low impedance because the pair's gate couples its source to the filter's
output. At 64 kΩ into 3 fF that coupling lifted the filter's output by 1.2 mV while the loop slewed,
and ref followed it. The resistor loads put the pair's drains at 0.09 to 0.14 V, which leaves the pair
at least 0.12 V of Vsd above a 0.11 V input and the mirror stage's pair 0.12 V at ss. A mirror diode
at 0.25 V would not allow either. The source resistors hold the first stage's gain between 1.4 (ss_hot)
and 2 (ff_cold). These levels and gains are from operating points and AC runs of copies of the
benches' decks outside the project. The gain stage carries twice the mirror diode's current but is
10 % under twice its size, because its drain sits about 0.2 V higher and DIBL raises its current, so
the mirror stage rests balanced and the systematic error stays within 0.25 mV at every corner
(reference bench below). The follower's current and the 0.6 pF on ref keep the pole at ref above the
pair's own output pole, so the loop keeps 61° of phase margin at ff_cold while it still crosses over
at 0.29 GHz at ss_hot (loop bench below).

The pair and mirror stage are large because the reference's offset reaches bit 0 through all four
lines. With the offset bench's mismatch (15 mV Vth σ for one fin, scaled by 1/√fins), the offset at
ref is 2.4, 2.6, 2.5 and 2.3 mV σ at tt, ss_hot, ss_cold and ff_cold, of which each device of the
input pair gives 1.3 mV (schematic, each device shifted in turn at the bench's operating point, a copy of the
bench's deck run outside the project). A reference error δ acts as every line moving by −δ, so it moves
bit 0's slicer input by about −6.2δ at tt and −2.3δ at ss_hot (from the offset bench's gains), while
bits 1 to 3 cancel it.

Every consumer takes ref through its own ``rx_refport``, 2 kΩ into 0.25 pF, which ``rx_bundle``
places at each of the four line buffers and the clock buffer. The ref input of a rebuilt line buffer
is a 208-fin device whose source follows the line through a 250 fF degeneration capacitor, so each
buffer kicks its ref input with its own line. The port's capacitor takes that kickback, and the
resistor keeps it off ref and off the other consumers. The gates draw no DC current, so the ports add
no error. The port's resistor is near the capacitor's impedance at the loop's crossover, so the five
ports barely load the follower.

The reference bench (``tclsh benches/ref.tcl CORNER``) drives the clock line from a 70 Ω source into
its 70 Ω termination (44 mV around 111 mV at 8 GHz) and loads ref with five line buffers, each behind
its own ``rx_refport``. Line 1 stays at the mean, lines 2 to 4 toggle ±60 mV at different rates and
the fifth buffer takes the clock line. Ripple, error and settling are read at line 1's port, which
sees only what the other four consumers put on the reference. The bench starts from the operating
point with the clock line at its low level and reads the last 2 ns of 8 ns.

.. list-table:: Reference with a port for each consumer (schematic, ``tclsh benches/ref.tcl CORNER``)
   :header-rows: 1

   * - figure
     - budget
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - error at a quiet line's port against the clock line's mean (mV)
     - ±1
     - −0.01
     - −0.22
     - −0.04
     - 0.01
   * - ripple at a quiet line's port, peak to peak (mV)
     - 0.25
     - 0.025
     - 0.014
     - 0.017
     - 0.032
   * - ripple on ref itself, peak to peak (mV)
     -
     - 0.17
     - 0.12
     - 0.13
     - 0.25
   * - ripple at the port of a line toggling every UI, its own kickback included (mV)
     -
     - 2.04
     - 1.41
     - 1.57
     - 2.78
   * - last time 1 mV off the final mean, at a quiet line's port (ns)
     - 4
     - 3.36
     - 3.29
     - 3.21
     - 3.23
   * - input pair tail Vsd (V)
     - ≥ 0.1
     - 0.345
     - 0.354
     - 0.294
     - 0.367
   * - mirror stage tail Vsd (V)
     - ≥ 0.1
     - 0.344
     - 0.356
     - 0.311
     - 0.354
   * - input pair Vsg (V)
     - ≤ 0.40
     - 0.244
     - 0.200
     - 0.260
     - 0.257
   * - input pair Vsd, feedback side (V)
     - ≥ 0.1
     - 0.206
     - 0.179
     - 0.253
     - 0.196
   * - power (mW)
     -
     - 0.50
     - 0.57
     - 0.55
     - 0.46

Settling is set by the passive time constants more than by the loop. The filter's two poles and
the port's 0.5 ns scale with rscale × cscale, which is 1.0 at tt and 0.96 at the other corners, so tt
is the slowest. A clock line that starts at its high level instead settles in 3.31 and 3.25 ns at
ss_hot and ff_cold (schematic, a copy of the bench with the clock's two levels swapped, run outside
the project).

The toggling line's own kickback (1.4 to 2.8 mV at its port for a 120 mV swing) moves with its own
line. It acts on that line as a gain loss of about 2 % with a 0.5 ns tail, and it reaches the other
lines only as the ripple row at a quiet line's port shows.

The loop bench (``tclsh benches/refloop.tcl CORNER``) opens the loop at the pair's feedback gate in
a renamed copy of ``rx_ref``, with the five ports and line buffers on ref and the lines at their
mean, and fails below 50° of phase margin or 10 dB of gain margin.

.. list-table:: Reference loop gain (schematic, ``tclsh benches/refloop.tcl CORNER``)
   :header-rows: 1

   * - figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff, 105 °C, 0.665 V
   * - loop gain at 1 kHz (dB)
     - 60.7
     - 43.7
     - 55.3
     - 66.1
     - 53.8
   * - crossover (GHz)
     - 0.62
     - 0.29
     - 0.46
     - 1.00
     - 0.53
   * - phase margin (°)
     - 64
     - 67
     - 65
     - 61
     - 61
   * - gain margin (dB)
     - 15.8
     - 18.8
     - 17.8
     - 12.1
     - 15.7

The last column is ``tclsh benches/refloop.tcl ff_cold temp=105 vdd=0.665``. With every wire load
doubled the ff_cold margins stay at 61° and 12.1 dB (``tclsh benches/refloop.tcl ff_cold wirex=2``),
and the reference bench there gives 3.25 ns of settling and 0.032 mV of ripple (``tclsh
benches/ref.tcl ff_cold wirex=2``, schematic).

Each crossed corner was run once, outside CI, through the reference and loop benches
(``tclsh benches/ref.tcl CORNER KEY=VALUE ...`` and ``tclsh benches/refloop.tcl CORNER KEY=VALUE ...``,
schematic).

.. list-table:: Reference at crossed corners (schematic, ``tclsh benches/ref.tcl``)
   :header-rows: 1

   * - figure
     - ss, 0 °C, 0.735 V (``ss_cold vdd=0.735``)
     - ff, 105 °C, 0.665 V (``ff_cold temp=105 vdd=0.665``)
     - tt, rscale 0.8, cscale 1.2 (``tt rscale=0.8 cscale=1.2``)
     - tt, rscale 1.2, cscale 0.8 (``tt rscale=1.2 cscale=0.8``)
   * - error (mV)
     - −0.01
     - −0.04
     - −0.01
     - 0.00
   * - ripple at a quiet line's port (mV)
     - 0.019
     - 0.027
     - 0.020
     - 0.026
   * - settling (ns)
     - 3.20
     - 3.29
     - 3.21
     - 3.24
   * - input pair Vsd, feedback side (V)
     - 0.239
     - 0.128
     - 0.217
     - 0.197
   * - input pair Vsg (V)
     - 0.272
     - 0.183
     - 0.248
     - 0.240
   * - loop phase margin / gain margin (°, dB, ``refloop.tcl``)
     - 67 / 17.5
     - 61 / 15.7
     - 65 / 17.2
     - 61 / 14.4

Every crossing meets the error, ripple and settling budgets. The lowest pair Vsd is 0.128 V at ff with
105 °C and 0.665 V, where the pair's own Vsg falls to 0.15 V while its drains stay near 0.13 V.

Receive-chain offset and trim
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each slicer sees the offset of its whole path: the reference (bit 0 only), four line buffers, its
decoder and its own input pair. The controller nulls it in OFFSET_CAL with the transmitter quiet, by a
binary search on each slicer's trim code:

1. Start from code 0 and try the top bit down to bit 0 in turn.
2. At each bit, set the bit and take three decisions of the slicer.
3. Keep the bit if the majority is 0, else clear it. A higher code lowers the slicer's threshold, so a
   majority of 1 means that the trial code is too high.
4. A search that ends at code 0 or at the top code has an offset at or beyond the trim range and
   fails the calibration. Such a code is never kept as a clipped result.

All eight slicers are searched at once. The same procedure is ``offset::search`` in the bench library
(``offset::trial`` and ``offset::settle`` for one step), and the bench runs it step by step.

The offset bench (``tclsh benches/offset.tcl CORNER``) runs the receive path of one bundle as
``rx_bundle`` connects it: pads, ``rx_termnet`` and the clock line's ``term70``, ``rx_ref``, four
``rx_linebuf``, four ``rx_decoder``, and ``rx_clkbuf`` with ``rx_c2c`` clocking eight ``rx_slicer``
with their ``rx_trim``. The data lines are held at 111 mV from 70 Ω sources, and the clock line
carries its 8 GHz tone, 44 mV around the same mean, from a 70 Ω source. The bench finds each bit's
gain to its own mode from operating points. A slicer's offset is the mean quiet level at its own
sampling edges less the input at which its decisions change, while every mode is ramped at the
sources so that each slicer input sweeps about ±12 mV (0.75 mV a clock period within ±3 mV).

Without mismatch every slicer is measured at the middle code, and eight codes higher for the trim
step. The bench takes the trim width from ``rx_bundle``'s ports. With mismatch
the bench runs 16 fixed seeds (1 to 16), each with delvtrand on every device of the receive path at
σ = 15 mV/√(nfin·nf). Every slicer is trimmed by the search above from its own decisions, and its
residual is then measured at the code that the search found. A search that ends at an end of the range
is printed as a failure. The untrimmed σ of each slicer is taken from its codes and residuals with the
trim step without mismatch. Every run starts from held node voltages (the quiet operating point for a
seed's first run, else the end of the run before) with the trim DACs at their new code, and a seed's
first run lasts 16 clock periods so that its mismatch settles before the finer steps.

The figures below are from CI's signoff run of the offset bench on the present cells: the 7-bit
``rx_trim`` (63 steps each way), the reference with its faster loop, ``rx_c2c`` with its 48-fin gain
stages and the resized slicer. Measuring runs from the quiet point wait ten clock periods for the
clock path before their quiet window.

.. list-table:: Offset at each slicer without mismatch, trim code 64, mV (schematic, CI's ``signoff run``, bench offset)
   :header-rows: 1

   * - slicer
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - 0e
     - 0.37
     - −0.54
     - 0.32
     - 0.38
   * - 0o
     - 0.01
     - −0.15
     - −0.06
     - 0.03
   * - 1e
     - −0.11
     - −0.81
     - −0.08
     - −0.07
   * - 1o
     - 0.27
     - −0.43
     - −1.23
     - −0.43
   * - 2e
     - −0.11
     - −0.58
     - −0.73
     - −0.11
   * - 2o
     - 0.03
     - −0.23
     - −0.37
     - −0.43
   * - 3e
     - −0.11
     - −0.81
     - −0.08
     - −0.07
   * - 3o
     - 0.27
     - −0.43
     - −1.23
     - −0.43

.. list-table:: Quiet levels and gains without mismatch (schematic, CI's ``signoff run``, bench offset)
   :header-rows: 1

   * - figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - quiet level at bit 0's even / odd slicer (mV)
     - 0.23 / 0.24
     - 0.58 / 0.58
     - 0.37 / 0.37
     - 0.16 / 0.17
   * - reference error δ (mV)
     - −0.03
     - −0.25
     - −0.07
     - −0.01
   * - δ at bit 0's slicers (mV)
     - 0.16
     - 0.58
     - 0.33
     - 0.07
   * - trim step, mean of 8 slicers (mV)
     - 1.75
     - 2.14
     - 1.74
     - 1.72
   * - bit gain from its mode at the sources, bits 0 / 1 / 2 (V/V)
     - 4.22 / 2.52 / 1.81
     - 1.57 / 0.97 / 0.71
     - 3.46 / 2.12 / 1.58
     - 5.15 / 3.02 / 2.14

Bits 1 to 3 rest at zero, because each takes two lines with each sign and the reference cancels. Bit 0
sums all four lines against the reference, so its eye sits off centre by the reference's own error δ,
which reaches both of bit 0's slicers as about −6.2δ at tt (0.16 mV). An 8 GHz ripple common to the
four lines against the reference would be sampled by the even and odd slicers at opposite phases of
the clock. With a port for each consumer the clock line's buffer no longer kicks the lines' ref, and
the two quiet levels agree within 0.01 mV. A trim taken at the final clock phase removes what is
left, which is why OFFSET_CAL runs again after CENTRE.

.. list-table:: Trimmed offset over 16 seeds (schematic, CI's ``signoff run``, bench offset)
   :header-rows: 1

   * - figure
     - budget
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - largest residual, ``offset.residual_mv`` (mV)
     - 10
     - 1.98
     - 2.74
     - 2.67
     - at least 15.66
   * - residuals beyond the measuring ramp (of 128)
     - 0
     - 0
     - 0
     - 0
     - 8
   * - seeds, ``offset.seeds``
     - 16
     - 16
     - 16
     - 16
     - 16
   * - trim range, 63 steps, smallest slicer (mV)
     - 
     - 108.7
     - 127.4
     - 107.5
     - 102.5
   * - untrimmed σ, smallest / largest slicer (mV)
     - 
     - 16.2 / 49.4
     - 14.9 / 38.4
     - 14.8 / 42.5
     - 21.2 / 51.5
   * - ngspice CPU seconds, ``offset.cpu_s``
     - 
     - 1722
     - 1582
     - 1977
     - 2054

.. list-table:: Untrimmed offset σ of each slicer's whole path over 16 seeds, mV (schematic, CI's ``signoff run``, bench offset)
   :header-rows: 1

   * - slicer
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - 0e
     - 35.1
     - 35.6
     - 32.9
     - 37.0
   * - 0o
     - 49.4
     - 38.4
     - 42.5
     - 51.5
   * - 1e
     - 34.0
     - 37.9
     - 32.9
     - 36.3
   * - 1o
     - 16.2
     - 14.9
     - 14.8
     - 21.2
   * - 2e
     - 34.1
     - 35.4
     - 35.6
     - 32.6
   * - 2o
     - 29.2
     - 28.9
     - 27.5
     - 30.1
   * - 3e
     - 28.4
     - 27.8
     - 26.5
     - 32.2
   * - 3o
     - 23.7
     - 21.9
     - 23.2
     - 28.7



With the quiet lines at the transmitter's held level, each bit's own cell current and the decoders'
settings for it, the trim leaves at most 1.98, 2.74 and 2.67 mV at tt, ss_hot and ss_cold, and no
search there ends at a range end. At ff_cold, seed 5 stops ``rx_c2c``: after about 0.5 ns ``ck`` and ``ckb`` both sit near
0.69 V, so every slicer's search on that seed ends beside a binary boundary and all eight residuals lie
beyond the measuring ramp (at least 9.8 to 15.7 mV).
The converter's second gain stage is self-biased at a trip point that its current limits set, while
the squaring stage behind it is DC-coupled and unlimited, so this seed's mismatch moved the two trip
points apart by more than the limited swing (see the design failures). The ff_cold σ column takes
seed 5's bounds as its residuals, so it is only approximate.

The trim covers only 2.0 to 3.5σ of the widest path at each corner, not ±5σ. The even and odd slicers
of one bit share their whole path, yet their untrimmed σ differ by up to 18 mV (1e against 1o at tt),
so much of the σ is the slicers' own. That part is well above the 6.1 mV that the slicer bench
estimates for the input pair alone. The likely cause, not yet isolated by a run, is the double-tail
latch's mismatch, which reaches the input divided by the small gain of the input stage.

A corner costs 1,580 to 2,050 CPU-s of ngspice, which is printed as ``offset.cpu_s``.

Clock path
----------

The forwarded clock's 8 GHz tone enters ``rx_clkbuf``, which is an ``rx_linebuf`` whose 31 switched
units serve as the centring delay, followed by a replica ``rx_decoder``. The clock line drives all four
input pairs of the replica, so the line buffer carries the load of a data line (one pair in each of
four decoders) and the replica's output swings as far as a decoded bit's. ``rx_c2c`` couples that
output through 20 fF capacitors into two self-biased inverter stages, so the decoder's 0.19 V level
and any offset of ``rx_clkbuf`` cannot bound it or move the clock's duty. A squaring stage with the
duty trim and 96-fin drivers then clock sixteen slicer inputs (eight on ``ck``, eight on ``ckb``) with
8 fF of route on each phase.

Each gain stage draws its current through a PMOS and an NMOS limit that its two phases share. The
limits are mirrored from a constant-gm bias inside ``rx_c2c``, whose current rises as the devices slow
(17 µA at ff_cold, 24 µA at tt and 41 µA at ss_hot, from an operating point of ``rx_c2c`` alone).
They therefore hold the fast corners near the speed of the slow ones and act less at ss, where they
have only 29 to 69 mV across them. This is intended, because a limit that held the current
at every corner made ``rx_c2c`` slower at ss as well. Both gain stages are 48 fins a device, so that
they load the limits at tt and ff_cold, while at ss each stage is held by its own devices and a larger
stage gains nothing there. The inverters' bias sits at the trip point (0.32 to 0.35 V).

.. list-table:: ``rx_c2c`` ports
   :header-rows: 1

   * - port
     - direction
     - meaning
   * - ``inp``, ``inn``
     - in
     - replica decoder output, AC-coupled
   * - ``duty0`` to ``duty3``
     - in
     - even/odd trim, binary at CMOS levels, middle code 8
   * - ``ck``, ``ckb``
     - out
     - slicer clocks, even slicers on ``ck`` and odd slicers on ``ckb``

The duty trim moves the squaring stage's trip point in opposite directions on the two phases, which
moves ``ckb``'s rising edge against ``ck``'s. A higher code brings ``ckb`` earlier. It is trained by
equalising the even and odd eye centres. The coupling blocks every DC offset ahead of it, so a trim
in ``rx_clkbuf`` would have no effect (see the design failures). ``rx_bundle`` holds the code at 8
until the bundle has duty code ports.

.. list-table:: Clock path from the clock line's RX level to ``ck`` (schematic, ``tclsh benches/c2c.tcl CORNER``)
   :header-rows: 1

   * - figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - tone at the ``rx_c2c`` pins, peak differential (mV)
     - 211
     - 70
     - 154
     - 284
   * - ``ck`` low / high (V)
     - −0.01 / 0.71
     - −0.00 / 0.67
     - −0.01 / 0.68
     - −0.01 / 0.74
   * - ``rx_clkbuf`` at centring code 0 (ps)
     - 44.8
     - 43.4
     - 45.3
     - 43.5
   * - ``rx_c2c`` at centring code 0 / 31 (ps)
     - 52.6 / 57.5
     - 62.9 / 75.1
     - 60.2 / 69.4
     - 51.3 / 52.5
   * - centring range, code 31 less code 0 (ps)
     - 26.6
     - 29.9
     - 29.8
     - 22.6
   * - centring step, mean / code 15 to 16 (ps)
     - 0.86 / 0.84
     - 0.97 / 0.93
     - 0.96 / 0.95
     - 0.73 / 0.71
   * - ``ckb`` less half a period after ``ck`` at duty code 8 (ps)
     - +0.21
     - −0.13
     - −0.04
     - +0.50
   * - duty trim, code 0 / code 15 (ps)
     - +6.67 / −5.31
     - +9.90 / −8.63
     - +7.28 / −6.25
     - +7.63 / −5.60
   * - duty trim step, mean (ps)
     - 0.80
     - 1.24
     - 0.90
     - 0.88
   * - ``ck`` high time less half a period at duty code 8 (ps)
     - −0.95
     - −0.56
     - −0.58
     - −3.55
   * - ``rx_linebuf`` stage 1 tail Vsd (V)
     - 0.296
     - 0.234
     - 0.228
     - 0.345
   * - replica decoder tail Vsd, least (V)
     - 0.143
     - 0.168
     - 0.133
     - 0.129
   * - ``rx_c2c`` inverter bias (V)
     - 0.337
     - 0.324
     - 0.323
     - 0.351
   * - ``rx_c2c`` gain stage limits, PMOS / NMOS Vsd (V)
     - 0.081 / 0.066
     - 0.069 / 0.049
     - 0.046 / 0.035
     - 0.108 / 0.091
   * - ``rx_clkbuf`` / ``rx_c2c`` power (mW)
     - 1.45 / 0.96
     - 2.16 / 0.91
     - 1.58 / 0.80
     - 1.18 / 1.18

The ``rx_c2c`` power includes the sixteen slicer clock inputs and their route. The limit figures are
the first stage's, and the second stage's are 6 to 11 mV lower. Every figure is timed after 14 clock
periods of the tone. The untrimmed skew is −0.1 to +0.5 ps, so zero skew lies inside the trim's range
at every corner, with steps of 0.8 to 1.2 ps. At ff_cold ``ck``'s high time is 3.6 ps short of half a
period. A slicer decides on its clock's rising edge, and the falling edge only starts its reset, so
the decision still has 59 ps. At the slow corners ``rx_c2c``'s delay grows with the centring code
(by 12.2 ps from code 0 to code 31 at ss_hot), because the tone into it falls from 130 to 38 mV
peak over the same codes, so the centring range is wider there. The replica decoder drives ``rx_c2c``'s input,
2.4 fF a pin at 8 GHz and tt, where a data decoder drives a slicer pair of 1.0 fF a pin (a deck run
outside the benches, before the gain stages grew to 48 fins).

Clock-to-data drift
~~~~~~~~~~~~~~~~~~~

The drift bench (``tclsh benches/drift.tcl CORNER``) trains the codes at tt inside every run, holds
them at the corner, and gives the sampling instant less the decoded data's crossing (the
``clock_data`` figure, with the whole UIs of tt taken off). The codes are trained as the lane trains
them: the latest line (line 3) at code 4, and the centring code that puts the sampling instant on the
eye centre, the latest line moving below code 4 only where the clock path's range runs out. The tt
runs at codes 0 and 31 give centring code 4 and deskew code 4, and the tt run at code 4 then puts
the sampling instant 1.60 ps after the eye centre. The data path is line 3's step
through ``rx_linebuf`` (loaded by four decoders) and one ``rx_decoder`` with a slicer pair. The clock
path is the clock line's tone through ``rx_clkbuf``, ``rx_c2c`` and the sixteen slicer clock inputs.
The sampling instant comes from edges that slide past eight even slicers half a picosecond apart, as
seen at their pins. The flights of both lines through the channel and pads come from the lane's own
arrival runs. The transmitter launches clock and data through equal paths and is not in the bench.

.. list-table:: Clock-to-data delay and its terms, codes trained at tt (schematic, ``tclsh benches/drift.tcl CORNER``)
   :header-rows: 1

   * - term (ps)
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - span
   * - flight, clock line less line 3
     - −15.71
     - −15.68
     - −15.68
     - −15.50
     - 0.21
   * - ``rx_clkbuf`` at centring code 0
     - 44.76
     - 43.44
     - 45.32
     - 43.47
     - 1.88
   * - centring units, code 4 less code 0
     - 4.03
     - 3.58
     - 4.10
     - 3.66
     - 0.52
   * - ``rx_c2c``
     - 53.14
     - 64.73
     - 61.35
     - 51.43
     - 13.30
   * - slicer clock to sampling instant
     - 11.68
     - 16.13
     - 14.61
     - 8.33
     - 7.80
   * - ``rx_linebuf`` at code 0 and ``rx_decoder``
     - 29.21
     - 29.90
     - 30.42
     - 28.47
     - 1.95
   * - deskew units, code 4 less code 0
     - 4.58
     - 4.64
     - 5.07
     - 4.03
     - 1.04
   * - untracked CMOS (``rx_c2c`` and slicer)
     - 64.82
     - 80.86
     - 75.96
     - 59.76
     - 21.10
   * - clock to data
     - 1.60
     - 15.16
     - 11.71
     - −3.62
     - 18.78

The clock-to-data delay spans 18.8 ps against the specification's 6 ps, and the untracked CMOS delay
21.1 ps against the 2 ps budget. Every CML term moves by at most 2.0 ps, while ``rx_c2c`` alone spans
13.3 ps and the slicer's clock to sampling instant 7.8 ps. The gain stage limits and the 48-fin gain
stages slow ``rx_c2c`` at tt, so the trained centring code is 4. The tone still arrives with 70 mV at
ss_hot and 284 mV at ff_cold, because it follows the data path's gain, and at ss_hot every stage of
``rx_c2c`` is held by its own devices. The design failures give the attempts so far. Every clock path
transient runs 14 clock periods before it is timed, so that ``rx_c2c``'s input coupling has settled.
A drift run took about 12 minutes of wall time per corner with two corners at once on a loaded
machine, because it repeats the tt runs at the trained codes.

Clock path at crossed corners
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each crossed corner was run once, outside CI, through the clock path bench
(``tclsh benches/c2c.tcl CORNER KEY=VALUE ...``, schematic).

.. list-table:: Clock path at crossed corners (schematic, ``tclsh benches/c2c.tcl``)
   :header-rows: 1

   * - figure
     - ss, 0 °C, 0.735 V
     - ff, 105 °C, 0.665 V
     - tt, rscale 0.8, cscale 1.2
     - tt, rscale 1.2, cscale 0.8
   * - tone at the ``rx_c2c`` pins (mV)
     - 187
     - 206
     - 197
     - 230
   * - ``rx_clkbuf`` at centring code 0 (ps)
     - 43.8
     - 42.7
     - 42.6
     - 45.2
   * - ``rx_c2c`` at centring code 0 / 31 (ps)
     - 53.8 / 61.5
     - 48.8 / 52.8
     - 51.1 / 57.5
     - 52.9 / 56.2
   * - centring range / mean step (ps)
     - 28.5 / 0.92
     - 23.8 / 0.77
     - 27.7 / 0.89
     - 24.6 / 0.79
   * - ``ckb`` less half a period after ``ck`` at duty code 8 (ps)
     - +0.04
     - +0.16
     - +0.05
     - +0.31
   * - duty trim, code 0 / code 15 (ps)
     - +6.69 / −5.58
     - +6.72 / −5.43
     - +6.22 / −5.19
     - +7.05 / −5.46
   * - ``rx_linebuf`` stage 1 tail Vsd / least replica tail Vsd (V)
     - 0.293 / 0.154
     - 0.308 / 0.166
     - 0.281 / 0.149
     - 0.307 / 0.138
   * - ``rx_c2c`` first stage limits, PMOS / NMOS Vsd (V)
     - 0.069 / 0.054
     - 0.109 / 0.087
     - 0.073 / 0.058
     - 0.089 / 0.072
   * - ``rx_clkbuf`` / ``rx_c2c`` power (mW)
     - 1.92 / 1.06
     - 1.44 / 0.97
     - 1.86 / 1.05
     - 1.18 / 0.88

Every crossed corner clocks the slicers rail to rail and keeps the trim's zero in range. Against tt,
``rx_c2c`` moves by −1.5 to +0.3 ps at code 0 with the passives alone, and by +1.2 and −3.8 ps at the
two crossed process corners.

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

- launch: each data line's arrival at its RX pad for a current step, and the launch delay's delay
  per code from the launch delay bench at the same corner (``tclsh benches/txdly.tcl CORNER lane``,
  ten codes, the rest interpolated). The latest line (line 3, with its 12 ps of extra length in its
  TX breakout) launches at code 2, and every other line later by its lead on it, so the lines reach
  the bundle together. The clock line launches at the rounded mean of the four data codes.
- deskew: the arrivals with their launch delays, and the line buffer's delay per code. The latest
  line sits at code 4, so that the data can still move earlier, and every other line is later by its
  lead on it, which leaves every line at code 4 or 5.
- centring: the clock path's delay per code, from the clock line's 8 GHz tone at its RX level through
  ``rx_clkbuf``, ``rx_c2c`` and eight slicers (inputs at the decoder's output level) to the slicer's
  sampling instant, against each bit's pulse centre. The five simulated codes run in one transient,
  each after three cycles at its code. A one-bit pulse of each mode leaves the transmitter side as
  line currents at the lines' launch delays, runs through the channel, the pads, the modal
  termination, the four line buffers at their deskew codes and the decoders with their slicer pairs,
  and its peak at the decoder output, less the middle of the launched bit, is that bit's centre. The
  code puts the sampling instant on the four bits' mean centre. Only where the clock path's range runs
  out do the deskew codes move earlier together, and each bit then moves by its decoder output's
  delay change.
- duty: ``rx_c2c``'s duty trim stays at its middle code (8).
- trims: the slicer bench's mean offset.

A step's midpoint at the decoder output, which the centring first took, put the lane's eye centres
4 to 15 ps after the sampling instant at tt (see the design failures).

The operating point comes by Newton from nodesets. The transmitter and receiver bundles find their own
operating points first, and the lane takes their solutions as nodesets. The receiver's own nodesets
come from its blocks' operating points, solved in rounds from the pads and codes to the slicers. The transient starts from the
lane's solution, with the trapezoidal rule and a 2 ps largest step.

Every lane corner below comes from one CI run of ``signoff run signoff/amamode.toml`` (bench lane),
which runs the four corners and the two doubled-load rows beside the other benches, eight ngspice runs
at a time. Standalone runs on the same tree at tt and ss_hot gave the same errors and eyes. Each bit's
cells carry their own current, line 3's extra length sits in its TX breakout and every cell has its
launch delay. Each run compares 137 to 139 decisions on each decoded bit. A run of about 550 bits
shows whether the lane works, not its error rate.

.. list-table:: The lane per corner (schematic, ``signoff run signoff/amamode.toml``, bench lane)
   :header-rows: 1

   * - corner
     - errors / bits compared
     - worst eye at the sampling instant
     - worst eye width
     - eyes at the sampling instant, bits 0 to 3 (mV)
     - codes (launch lines 1 to 4 and clock; deskew lines 1 to 4; centring)
     - energy (pJ/bit)
     - CPU-s per UI / whole bench
   * - tt
     - 0 / 552
     - 83.1 mV
     - 0.65 UI
     - 83.1 / 102.1 / 114.4 / 99.0
     - 16, 16, 2, 16, 13; 4, 4, 4, 4; 1
     - 0.467
     - 9.99 / 2935
   * - ss_hot
     - 1 / 548
     - 4.8 mV
     - 0.29 UI
     - 4.8 / 10.8 / 10.1 / 12.3
     - 15, 15, 2, 16, 12; 5, 5, 4, 4; 0
     - 0.546
     - 9.60 / 2836
   * - ss_cold
     - 0 / 552
     - 36.7 mV
     - 0.51 UI
     - 36.7 / 56.1 / 69.9 / 59.1
     - 15, 15, 2, 15, 12; 4, 4, 4, 4; 0
     - 0.499
     - 9.84 / 2883
   * - ff_cold
     - 0 / 556
     - 101.9 mV
     - 0.70 UI
     - 101.9 / 119.9 / 121.8 / 106.4
     - 16, 17, 2, 17, 13; 5, 4, 4, 4; 4
     - 0.437
     - 10.19 / 3009
   * - ss_hot, wirex 2
     - no figure
     -
     -
     -
     -
     -
     -
   * - ss_cold, wirex 2
     - no figure
     -
     -
     -
     -
     -
     -

At tt the lane is error-free over 552 bits (row prbs_tt) at 0.467 pJ per decoded bit (TX 20.48 mW,
RX 9.41 mW with the clock path). The eye rows are met at tt and ff_cold, and at ss_cold on width
(0.51 UI) but not on height (36.7 mV).

With line 3's extra length at the RX end and no launch delays the worst eye was 35.5 mV at tt,
−12.1 mV at ss_hot (18 errors in 556 bits), 7.3 mV at ss_cold and 50.0 mV at ff_cold. The launch
delays bring the lines into the bundle together, so every RX line trains at deskew code 4 or 5 and
the four line buffers share one bandwidth. At ss_hot the eyes are small by amplitude, because the
receive chain's gain at 105 °C leaves the cursors near 22 to 25 mV (decoder bench), and by timing:
the clock line launches at the data lines' mean code, about 9 ps after the aligned data, and the
clock path at centring code 0, the end of its range, samples 6 to 12 ps after the eye centres.
Moving every line later together to deskew codes 14 and 15 cost more eye than it gained (see the
design failures).

With every wire load doubled (wirex 2) the lane gives no figure at ss_hot or ss_cold, because its
launch delay block run fails there (see the design failures). Both rows with doubled loads are
stretch rows and gate nothing.

The bench's cost (CPU-s per UI of the transient, and the whole bench with its block runs) is in the
table. Every corner took 2,836 to 3,009 CPU-s at 9.6 to 10.2 CPU-s per UI under CI's load, over the
25 CPU-minute (1,500 CPU-s) budget, against 1,749 to 2,081 CPU-s without the launch delays. Their 20
instances of 64 devices add about 1,280 devices to the lane. The clock path's five codes in one
transient take 140 CPU-s against 302 at tt (standalone runs of the block run).
