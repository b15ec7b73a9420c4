Design failures
===============

Each entry gives what failed, its cause and the fix. An entry without a fix is still open and its
figure stands in ``signoff/pending``.

Channel
-------

Modal delay spread from the skin effect
   With the skin effect's internal inductance in the model, t2 arrived up to 10 ps after t0, against a
   4 ps spread. The low-impedance modes carry more of their energy near the conductors. The stackup now
   lowers the effective permittivity of t1 and t3 by 1.7 % and of t2 by 4.2 %, tuned on pulse peaks and
   8 GHz group delay, which puts adjacent kC at 0.343.

t1 and t3 at 50 Ω instead of 41 Ω
   A square cross-section couples the diagonal pair more weakly (kL 0.30) than the adjacent pairs, so
   t1 and t3 come out at 49.9 Ω. The termination network is built from the realised impedances.

t0 echo over 5 % at rscale 0.8
   At 160 Ω the t0 echo share was 5.1 %. The bundle's t0 impedance was set to 151.8 Ω at 8 GHz, which
   gives 4.86 %.

False far-end crosstalk from the capacitance matrix
   Setting kC equal to kL element by element across the nine lines gave over 100 mV of false far-end
   crosstalk on t0. C is now derived as L⁻¹/v², with the stackup shift applied to the bundle's modes only.

Clock line between the bundles
   Placed in the gap, the clock line relayed aggressor crosstalk into the bundle. It runs beyond the
   neighbouring bundle instead.

Slow ladder
   The first ladder took 3 min 39 s for 20 ns. The loss branches are lumped every fourth section and
   ``.options klu`` is set, which brings the bare ladder to 23 s. Dropping the small diagonal
   capacitance had moved t0 and t1 by 1 to 2 ps, so couplings inside the bundle are always kept.

Line 3's extra length at the TX end
   Placed between TX pad 3 and the bundle, the 12 ps of extra length delays one line's launch. The
   launch impedance couples every line, so a late line 3 leaks into every mode and the receiver's
   per-line deskew left 20 to 36 % peak decoded crosstalk in the model. The extra length now sits in
   line 3's breakout at the RX end, where deskew removes it. A module whose extra length is on the TX
   side would need a per-line delay in the transmitter.

Transmitter
-----------

Bias stuck at 10 mV
   The replica switch in ``tx_bias`` had its gate and source swapped. Fixed.

Gate kick into the line
   The switch overlap coupled the gate swing into the line, a 0.2 mA precursor per cell. A small
   capacitor from the opposite gate cancels most of it.

Common-mode dip on bit 0
   Switch drivers with a fast fall and slow rise moved the common node, so the line current dipped by
   about 0.3 mA whenever other bits switched. Make-before-break NOR drivers brought bit 0's delay range
   from 8.9 ps to under 7 ps with equal weights. With each bit's own weight, bit 0's step is 28.5 mV at
   tt, and each change of bits 1 to 3 moves all four lines together by up to 10 mV for about two UI,
   so bit 0's crossing and 20-80 % levels fall on those disturbances (delay range 73 ps, worst pad edge
   86 ps at tt, ``tclsh benches/tx.tcl tt``) and the bench's four-bit delay spread is not meaningful.
   Open.

Bit 0's pad edge
   Bit 0's mode sees 47.9 Ω (70 Ω in parallel with the 151.8 Ω t0 termination) against about 170 fF a
   line, 120 fF of it pad, so with equal weights its pad edge was 13.4 ps mean and 21.7 ps worst at tt
   against the 10 ps budget. With 170 fF the mode is an 8.1 ps pole, whose step alone has an 11.3 ps
   20-80 % edge, so no cell edge brings it to 10 ps. With each bit's own weight the edge is not
   measured (see the entry above). Open.

Held line above the traffic mean
   Each bit's cells are sized for its own weight, and a held line keeps bits 0 and 2 on, so the static
   currents match by finger count (the quiet level is within 0.13 mV of the design mean at tt). Under
   PRBS traffic the time average of every data line still lies below the quiet level, by 0.39 to
   0.43 mV at tt, 0.62 to 1.35 mV at ss_hot, 0.45 to 0.66 mV at ss_cold and 0.29 to 0.34 mV at
   ff_cold, and the lines held in training sit up to 3.2 mV above it at ss_hot (``tclsh
   benches/tx.tcl CORNER``), against 0.2 mV. A cell that switches loses current while its pair
   changes over. Its common node follows the turning-on switch's gate, about 60 mV above and below its
   settled level for some 40 ps at tt, and the source delivers less while the node is high. Switch
   fingers of 6 fins (the earlier switch ratio) gave 0.46 to 0.50 mV at tt, and twice the gate drive
   gave 0.28 to 0.32 mV at 3.9 mW for the muxes, selects and drivers against 2.5 mW. Open.

Bias loop with no start-up path
   The first ``tx_bias`` set vbp with its amplifier alone, slewing 1 pF at 20 µA, and nothing pulled
   it out of the state where vbp sits near vdd and no cell conducts. A power-up of that bias with
   twenty cells into resistor loads (a deck run outside the benches) drew 0.7 mA at 5 ns and
   16.7 mA at 20 ns, and the lane's start from a written operating point kicked it the same way. The
   amplifier now drives an NMOS sink into a diode-connected PMOS of a fifth of a cell source with
   0.5 pF to vdd, so vbp is held at the diode's 1/gm and the loop only trims the diode's current. A
   sense device and a resistor turn a start device on while no cell current flows. Fixed.

Amplifier pair in triode
   With the set point moved to the lines' quiet level (0.108 V), the amplifier's PMOS pair sat 50 to
   80 mV above its NMOS load and ran in triode, and the loop error reached 30 mV. The set point stays
   at 2/7 of the supply (0.2 V at 0.7 V), which leaves the pair in saturation. Fixed.

Offset from the sink's density
   A 112-fin or 224-fin sink carried up to 300 µA at ss_hot against the mirror's 6 µA on 16 fins, so
   the amplifier's output sat 80 mV above the mirror diode, the pair lost its Vsd and I·R fell 5 % at
   rscale 0.8. The sink has 384 fins, about the mirror's current density. Fixed.

vbp kick with the diode alone
   With the diode and no capacitor, the twenty sources' overlap kicked vbp by 13.5 mV peak to peak
   under traffic at tt. The 0.5 pF from vbp to vdd brings it to 4.0 mV, and an ideal vbp (100 pF, a
   deck run outside the benches) leaves bit 0's pad voltage unchanged. Fixed.

Slow loop at ss_hot
   At ss_hot with rscale 0.8 the replica source runs near triode and the loop's low-frequency gain
   falls to 20 dB. With 500 fF of compensation the power-up at ss_hot and ss_cold crept to its end
   value over 10 ns, and with 250 fF the loop still crossed over at only 49 MHz at ss_hot. A 2 kΩ
   zero in series with 150 fF keeps 58° of phase margin at ff_cold and raises the crossover at
   ss_hot to 74 MHz. Fixed.

Transmitter bench without an operating point
   The bench's quiet operating point started every node at 0 V with both clock phases at 0 V, and
   Newton, gmin stepping, source stepping and the transient operating point all failed at ff_cold
   (timestep too small). The bench now derives every logic level from the bundle's transistors and
   every bias and line voltage from the bias run, and Newton converges from those nodesets in about
   1 CPU second at every corner. Three details were needed. A latch that holds takes the level the
   other clock phase would have loaded, because source stepping had parked the clock mux's latch at
   its metastable point. A level passed by a PMOS (a 0) or an NMOS (a 1) sits a leakage drop from the
   rail, 25 mV at 0 °C and 130 mV at 105 °C. A stack node between two off devices floats at 0 °C,
   where the leakage leaves Newton a singular matrix, so every deck has 1 TΩ from each node to
   ground. Fixed.

Supply per clock period follows the data
   The whole transmitter supply, averaged over each 125 ps clock period, moves by 6 to 10 % peak to
   peak with the data pattern alone, because the muxes, selects and switch drivers switch with the
   data. No bias can hold it within 1 % per period, so the settling time is read from the cells',
   floors' and bias's current, which vbp sets, and the drift from a straight line fitted to the
   whole supply over the counted window.

Edge measures across two edges
   A 20-80 % measure that searched both levels from one start time paired the end of one rise with
   the start of the next when a rise was under way at that time (−117 ps on the training buffer at
   ff_cold). The 80 % search now starts at the 20 % crossing. The level samples at fixed places in runs
   of three fell in the wrong bit at ss_hot's longer training delay and gave a negative swing, so the
   levels are sampled a unit after the middle of the longest run of each level. A lone bit of bit 0
   does not reach 80 % of the settled swing, so pad edges are taken into runs of two or more.

Starved source at ss_hot
   At rscale 0.8 and 0.665 V the 96-fin source and switch fell into triode and I·R dropped 21 %. The
   source is now 160 fins and the switches 128, which leaves −9.7 %.

Clock mean above the data mean
   A 1.17 mA clock floor assumed Z(t0) = 167 Ω. With the realised 151.8 Ω it is 1.10 mA.

Select with fewer devices
   A differential select with cross-coupled loads skewed y and yb by 12 to 14 ps, and pass gates into
   the output inverter slowed the mux edge from 7.8 to 20 ps. Enables shared between both sides traded
   charge between x and xb and gave 8 to 11 ps of pattern-dependent delay. The select now takes s0
   directly with a shared head and tail, 30 devices instead of 52, at 2 ps more delay.

Launch delay: lone bits lost at high codes
   The first ``tx_dly`` delayed only the rising edges of y and yb, with one starved ramp and an
   inverter per side, and relied on the cell's NOR drivers to hold while both inputs were low. At
   tt, codes 24 and up lost a lone bit (the delay jumped by 61 ps), because the ramp crossed late in
   the unit interval and the inverter's edge, following a 7 mV/ps ramp, took 25 ps. A keeper that
   regenerates the crossing fixed tt, but at ss_hot the lone pulse was still too short for the
   cell's drivers. Fixed by the latch below.

Launch delay: starved source in triode at the slow corners
   A 4-fin ramp switch dropped 0.2 V at ss, which left the starved source 0.13 V at the crossing,
   so the delay of code 16 moved by +11 % at ss and −8 % at ff_cold. With an 8-fin switch the
   source keeps 0.16 V or more and code 16 moved by less than 1 %. Fixed.

Launch delay: reset from a late copy of the input
   Resetting each ramp from a copy of its input delayed by two inverters gave a lone bit a few ps
   more to cross, but at low codes the falling output then came after the rising one, both cell
   switches conducted and the low codes compressed (0.75 ps a unit instead of 0.88 ps). Dropped.

Launch delay: both edges through a latch
   Each ramp now sets or resets a NAND latch, so both output edges carry the same delay. A small
   latch per side keeps its ramp armed until the edge is taken, so a lone bit keeps charging after
   its input returns. Each crossing also forces the other latch node low, because the NAND's
   second node otherwise followed by 18 ps at ss_hot and a lone bit's outputs overlapped too little
   for the cell. The keeper acts only while the ramp is armed, and the reset starts at the crossing
   once the input has returned. Step, range and drift then pass at all four corners (``tclsh
   benches/txdly.tcl CORNER``).

Launch delay: lone bits at high codes at ss_hot
   At ss_hot a lone bit at code 31 arrives 10 to 18 ps early, against 3 to 5 ps for a cell driven
   by its select alone, because the 8-fin reset stack does not clear code 31's load before the
   same ramp's next edge. At code 13 the block adds about 1 ps and at code 20 about 3 ps. At
   ss_cold it adds at most 6 ps at code 31 and 1 ps at code 13. A 14-fin stack ended the
   squarer's pulse before the latch flipped and lost an edge at code 30, and a charge path cut by
   the latch serialized the edges, because an edge took 95 ps to reach the latch there. The mean
   over the pattern still gives 24.2 ps of range at ss_hot. Open.

Launch delay: pad edges at the slow corners
   The pad edge is 13.3 ps at ss_hot and 10.7 ps at ss_cold (20-80 %, into a run) against the 10 ps
   budget. The cell driven by its select alone gives the same edge within 0.1 ps, so it comes from
   the cell and the pad, not from the launch delay. Open.

Launch delay: second stage driven by the first ramp
   The 20 instances of the 64-device cell add about 1,280 devices to the lane, so a leaner cell was
   tried. A 32-device ``tx_dly`` of two starved inverter stages per side, with each stage's PMOS and NMOS
   sources shared between the y and yb sides, fed the first ramp straight into the second stage's
   switches, as a squarer and a driver followed the second ramp. At code 16, where the first ramp is
   slow and the second fast, the second stage only followed the first ramp through its half-open
   switches. Its sources then sat 2 to 62 mV below Vdsat at the crossing at tt, and a lone bit at
   code 31 arrived 14 ps early at tt and 40 ps early at ss_hot. The first ramp is now squared before
   the second stage, and the driver takes the second ramp. Fixed.

Launch delay: wide stage switches
   Switches of 12 and 8 fins in each stage (and 10 and 8, with 16-fin NMOS sources) kept the sources'
   drop small at tt, but their junctions, the second stage's gates and a 2.2 fF bit 4 gave each ramp
   node 6 fF or more at code 31. The first ramp took 60 ps to reach 0.6 V, and a lone bit at code 31
   arrived 9 to 14 ps early at tt. With 8- and 6-fin switches and about 18 % less switched load the
   range at tt is 26.6 ps and the lone bit 4.3 ps early. At ss_hot, 14- and 10-fin switches moved a
   lone bit at code 31 from 35 to 23 ps early and cut the range to 23.4 ps. Dropped.

Launch delay: finishing capacitors
   A 1.5 fF capacitor from each first ramp to the other side's squarer, and 1 fF from each second ramp
   to the other side's output, was meant to finish each ramp once the other side had crossed. The
   other side's edges are themselves taken from ramps, so they came too late, and a lone bit at code
   31 still arrived 9.3 ps early at tt. Dropped.

Launch delay: lone bits with shared starved sources
   The shared sources take their charge through a stage switch whose source sits near the ramp, so at
   ss_hot each switch drops about 0.16 V, the PMOS sources' Vds at the crossing is 110 mV against a
   Vdsat of 273 mV, and the upper half of every rising ramp runs in triode. A ramp then has not ended
   when its input returns. A lone bit arrives 2 ps early at code 0 and 10 ps at code 13 at ss_hot,
   and 35.5 ps at code 31, where the lone one's pulse is partly lost (the slowest fall at the cell's
   driver inputs reaches 152 ps). At ss_cold the error is 2, 5.7 and 16.1 ps, and at tt 2.5, 2.8 and
   4.3 ps. The step, the drift, the power and the pad edge against the reference cell pass at every
   corner, but bit 4 weighs 1.1 ps more than bits 0 to 3 at ss_hot and ss_cold and 0.9 ps less at
   ff_cold, so at ff_cold the delay falls into code 16 and the range is 23.5 ps. A lower-overdrive
   PMOS bias would need wider sources whose junctions clip the head start at low codes, and a squarer
   after the second stage needs another inverter pair to keep the outputs' polarity. Dropped.

Launch delay: half the source current
   With each starved source at half the current (50 uA at tt), the switched capacitors resized to
   half their switched load, and the PMOS sources on a low-overdrive bias of their own (a 5-fin
   diode fed from a mirror of vbp), the 8-fin switch still dropped 0.18 V at the crossing at
   ss_hot. The PMOS sources kept 150 mV against a Vdsat of 204 mV. The stage's fixed load, now a
   larger share, put the first ramp's crossing 46 ps after the source edge at code 14, and the
   ramp was still 123 mV short of the rail when the lone one's input returned. A lone bit
   arrived 6.3 ps early at code 14, 4.7 ps at code 16 and 14.0 ps at code 31, and the range fell
   to 21 ps (``tclsh benches/txdly.tcl ss_hot lane``, codes 0, 14, 16 and 31). Dropped.

Launch delay: low-overdrive sources at full current
   The sources at full current on the low-overdrive bias (40-fin PMOS and 32-fin NMOS sources at
   about 2.5 uA a fin) with the 8- and 6-fin switches gave lone bits 6.5, 5.3 and 16.9 ps early at
   codes 14, 16 and 31 at ss_hot, and the PMOS headroom was −119 mV, because the switches, not
   the sources, take most of the half supply. With 12- and 8-fin switches the lone bits are 4.9,
   3.5 and 11.5 ps early and the headroom −100 mV (103 mV against 202 mV), the best of the lean
   cells (34 devices). On the full bench (``tclsh benches/txdly.tcl CORNER``) a lone bit arrives up to 5.8 ps
   early at ss_hot and 3.4 ps at ss_cold up to code 16 (both at code 15), and 11.9 and 5.0 ps at
   code 31, while tt and ff_cold stay within 2 ps up to code 16. The switches' junctions cut the
   range to 24.1 ps at tt and 20.3 ps at ff_cold, where the delay falls into code 16 and code 16
   drifts by −2.27 ps. The PMOS sources are still 110 mV short of Vdsat at ss_hot. Dropped, and the
   lane carries the 64-device cell, whose lone bits stay within about 1 ps at code 13.

Launch delay: one starved direction per stage
   A 42-device version starved only the rising ramp of the first stage and the falling ramp of the
   second, each reset at full drive, with all five bits on both stages. The 4-fin resets took as
   long to clear 31 units as the starved ramps took to cross, so at ss_hot code 24 and code 31 lost
   an edge (the measure of a later transition ran out of the pattern). Dropped.

Receiver
--------

Line buffer gain at ss_hot
   Each of the eight resistor-loaded stages had a gain of gm/Id times a load voltage near 0.1 V, and
   gm/Id falls from 7.8 at tt to 5.35 at ss_hot, so the DC gain fell to 0.012 at ss_hot. A constant-gm
   bias did not help, because the tails left saturation at 0.665 V. The line buffer is now current-mode
   and the attempts on it went as follows (DC gain tt / ss_hot / ss_cold / ff_cold, schematic, from
   scratch runs of the line buffer loaded by decoder-like gates).

   - NMOS diodes of 16 fins under the first pair sat at 0.43 V and left the pair 0.065 V of Vsd, so
     it ran in triode: 0.74 / 0.37 / 0.59 / 0.93.
   - Weak-inversion diodes of 128 fins gave the pair 0.18 V: 1.08 / 0.75 / 1.01 / 1.13.
   - A constant-gm bias made the unit delay track over the corners, but its current rises with
     temperature, and at ss_hot the tails and mirrors ran into triode again: 1.00 / 0.41 / 0.77 / 1.14.
   - Bleed sinks that take half the tail current at the first diodes let every later stage run at
     half the current with the whole signal, and a 208-fin pair at 0.9 µA a fin: 2.46 / 1.66 / 2.43 /
     2.51.
   - The output level shift for the decoder pairs (150 Ω) costs Nm4p some Vsd at ss_hot:
     3.01 / 1.49 / 2.70 / 3.36 (``tclsh benches/deskew.tcl CORNER``).

   A bias of the I·R kind (14 kΩ) gave 1.85 at ss_hot but spread the unit delay over the corners by
   1.9 times, which left ff_cold 22.6 ps of range. Open at 1.49, 0.01 under the 1.5 budget.

   The loss at ss_hot was then traced stage by stage, from operating points at ±5 mV of one line
   buffer loaded by four decoders (schematic scratch runs, tt / ss_hot / ss_cold). The constant-gm
   reference carries 24.6, 41.8 and 29.6 µA, so every device runs at a higher density at 105 °C.

   - Stage 1 gives 1.14 / 0.85 / 1.12 at the first diodes. The pair keeps 0.145 V of Vsd at ss_hot
     against a saturation voltage of 0.20 V, so its output conductance is 0.79 mS against 3.24 mS of
     gm (0.26 mS at tt), and its gm/Id falls from 17.8 to 9.9.
   - The PMOS mirror passes 0.80 of the current at ss_hot and 0.94 at tt. Its output device keeps
     less Vsd than its diode, and the drain conductance on the diode node takes the rest.
   - The output mirror keeps 0.167 V of Vds at ss_hot against 0.149 V of saturation voltage, so it
     copies 1.67 times instead of 2 and adds 0.38 mS to the output node.
   - In the decoder, four pairs' drains and the bleed load each output with 0.83 mS at ss_hot
     (0.37 mS at tt), against 0.83 mS of load resistor.

   Raising the supply at ss_hot to 0.735 V lifts the line buffer's gain by only 12 %, so the
   temperature's effect on gm/Id and output conductance, more than the supply, sets the loss. The
   attempts of this round on the gain follow (t2 gain from a line to the decoder output at 4 GHz,
   tt / ss_hot / ss_cold, and the line buffer's bandwidth at code 0 at tt, schematic scratch runs of
   one line buffer loaded by four decoders; the cells before this round give 3.47 / 1.10 / 2.74 and
   9.0 GHz).

   - Output mirror and its diode at twice the fins: 3.51 / 1.23 / 2.86 and 8.3 GHz.
   - NMOS diodes, bleeds and the reference at half the density: 3.54 / 1.48 / 2.92, but 7.0 GHz.
     With the decoder bias below, the pulse cursor of bit 2 rose from 15.7 to 21.6 mV at ss_hot and
     fell from 54 to 48 mV at tt, where the crosstalk rose from 30 to 38 %.
   - Cross-coupled PMOS devices on the output diodes (a sixth of the fins), a negative conductance
     that raises the gain by the fins' ratio: 4.62 / 1.87 / 3.84, but 6.4 GHz, and the gain at 60 mV
     rose by 43 % over the small-signal gain. The crosstalk reached 37 % at ss_cold and a decoder tail
     kept 0.035 V at tt with a line at its peak. Heavier stage 1 degeneration (200 Ω) with it left
     the ratio of ss_hot to ss_cold gain at 0.68.
   - The bias current trades bandwidth against slow-corner gain: 2.9 kΩ in the line buffer's
     reference gave about 31 % more at ss_hot and 18 % less bandwidth, 1.7 kΩ the reverse.
   - A constant-gm reference on a PMOS device at the decoder pairs' density left ss_hot unchanged
     (2.84 against 2.80) and took 4.2 mW at ss_hot, because the decoder's gain there is limited by the
     output conductance rather than by gm. Bleeds at l = 42 nm or with twice the fins moved it by at
     most 4 %.
   - Decoder pairs of 96 fins gave 3.98 / 1.34 / 3.34, but their gates cost the line buffer 1.7 GHz.
   - Decoder loads of NMOS devices in triode, whose resistance rises at the slow and hot corners,
     with the decoder's reference at 2.9 kΩ: 3.59 / 1.50 / 3.62 at 9.0 GHz. Through the channel this
     raised the cursor of bit 2 from 15.7 to 22.2 mV at ss_hot and from 39 to 53.5 mV at ss_cold
     (``tclsh benches/decoder.tcl CORNER``), but the lane lost eye with it (see below), and it was not
     kept.

   Open at 1.49 (``tclsh benches/deskew.tcl ss_hot``).

Line buffer bandwidth at code 0 and at the trained codes
   The resistor-loaded buffer reached 13.3 GHz at code 0 but 7.0 GHz at code 15 at ss_hot. The
   current-mode buffer reaches 8.5 GHz at code 0 and 4.3 GHz at code 15 at ss_hot. Its five poles (the
   line, the first diodes, two mirror nodes and the shifted output) sit between 15 and 25 GHz each,
   and the mirror after the weak-inversion first diodes must run at their density, so its 68-fin drain
   loads the next node. A switched unit adds its whole time constant to the pole it sits on, while
   the step's half-level delay counts only about two thirds of it, so the bandwidth falls faster
   than the delay rises. With four unit nodes a Gaussian estimate needs about 12.5 GHz at code 0 for
   10 GHz at the 15 ps of a trained code. Attempts, bandwidth at code 13 at ss_hot: switches of 2, 4
   and 8 fins a unit gave 4.25, 4.54 and 4.62 GHz (the larger switch costs code 0 through its own
   capacitance); weighting the units onto the first diodes gave 4.39 GHz; spreading them over four
   nodes gave 4.60 GHz; dropping the two middle mirror stages shortened the delay by 10 ps but gave
   7.8 GHz at code 0 and 4.2 GHz at code 13, because the units then crowd two nodes. Open.

Reference ripple and error
   Kickback from five line buffers into 100 fF gave 1.03 mV of ripple, so the output capacitor is 1 pF.
   The output device ran at 0.11 V against the mirror diode's 0.3 V and gave a 2 mV error. It now has
   24 fins.

Reference at ss_hot
   The first ``rx_ref`` (a 16-fin pair at l = 105 nm into an NMOS mirror, an NMOS output device at the
   0.11 V output) missed all three budgets at ss_hot: 1.54 mV of error, 0.75 mV of ripple and 5.5 ns of
   settling (``tclsh benches/ref.tcl ss_hot``). Its systematic error moved from −0.6 to +1.8 mV over
   the corners, because the output device's Vds (0.11 V) and the mirror diode's (0.3 V) differ and
   the long-channel bias diode left only 0.1 V on vbias at ss_hot. The reference is rebuilt as a
   resistor-loaded pair, a mirror stage, a Miller-compensated gain stage and a source follower.
   Fixed.

Reference pair into a mirror diode
   A 64-fin pair loaded by an NMOS mirror kept only 0.03 to 0.07 V of Vsd, because the pair's source
   sits one weak-inversion Vsg (0.25 V) above the 0.11 V input while the diode needs 0.25 to 0.3 V.
   The error reached −9.2 mV at ss_hot. Resistor loads put the pair's drains at 0.18 V. Fixed.

Reference slewing at ss_hot
   With 1 pF of Miller capacitance and a 30 µA mirror stage the loop slewed at about 25 mV/ns, and the
   44 mV start of the bench took over 7 ns at ss_hot. The mirror stage now carries 60 µA into 0.45 pF,
   and 1 kΩ source resistors hold the input stage's gain near 2, so the loop still crosses over well
   below the follower's pole. Settling at ss_hot is 3.3 ns with the first line buffers. Fixed.

Reference ripple from the rebuilt line buffers
   The rebuilt ``rx_linebuf`` takes ref on a 208-fin pair device at l = 42 nm whose source follows the
   line through its 250 fF degeneration capacitor. Five of them kick the reference by 2.5, 1.7, 1.9
   and 3.6 mV peak to peak at tt, ss_hot, ss_cold and ff_cold into its 1 pF (``tclsh
   benches/ref.tcl CORNER``), against 0.25 mV, and the settling figure then reads the ripple. With
   the four data lines held at their mean (a copy of the bench run outside the project) the ripple at
   tt is 0.39 mV and the settling 2.4 ns, so the data lines' kickback is most of it. A 15 pF capacitor behind 30 Ω outside the
   loop made the follower ring (8.9 mV of ripple at tt, 12 mV of error at ss_hot) and was taken out.
   About 10 pF inside the loop would be needed, which would push the follower's pole below the
   crossover. Each consumer now takes ref through its own RC port (``rx_refport``), whose capacitor
   takes that consumer's kickback. A port of 500 Ω into 1 pF loaded the follower at the crossover, and
   the loop overshot by 5 mV and rang until 9 ns (error −0.64 mV and settling 5.7 ns at tt). A port of
   1 kΩ into 0.5 pF still settled in 4.9 ns at tt (both from a copy of the bench with the port's values
   as parameters). With 2 kΩ into 0.25 pF the ripple at a quiet line's port is 0.057, 0.106 and
   0.035 mV at tt, ss_cold and ff_cold (``tclsh benches/ref.tcl CORNER``). Fixed at those corners, and
   at ss_hot the row is held by the settling below.

Reference settling at the slow corners
   From the bench's start (the clock line's mean 44 mV away) the reference settles to 1 mV in 3.1 ns
   at tt and ff_cold, but in 5.9 and 4.8 ns at ss_hot and ss_cold against 4 ns (``tclsh
   benches/ref.tcl CORNER``). At ss_hot the loop overshoots by about 2.5 mV near 4.5 ns and returns
   slowly, so the ripple row there (1.43 mV over 6 to 8 ns) reads the settling. Read over 12 to 16 ns,
   the ripple at ss_hot is 0.018 mV. Ports of 4 kΩ into 0.25 pF settled in 5.0 ns at ss_hot (a copy of
   the bench run to 16 ns). The loop itself took 5.1 ns at ss_hot with the rebuilt line buffers' gates
   directly on ref, against 3.3 ns with the first line buffers, so its compensation must be revisited
   against the larger load. Two causes were found. The pair's gate coupled its source into the
   filter's 64 kΩ and 3 fF output node, which rose 1.2 mV above its final level while the loop slewed,
   and the loop crossed over at only 0.15 GHz at ss_hot against 0.42 GHz at ff_cold (AC runs with the
   loop open at the feedback gate, a copy of the bench's deck outside the project). The filter at a
   quarter of its impedance (8 kΩ and 36 fF, then 16 kΩ and 16.5 fF) alone gave 4.05 ns and 0.87 mV of
   ripple at ss_hot. A 0.2 pF Miller capacitor with the follower at 0.5 mA then settled in 3.35, 3.27,
   3.19 and 3.23 ns at tt, ss_hot, ss_cold and ff_cold (copies of the bench outside the project). The
   present reference settles in 3.21 to 3.36 ns at the four corners and the four crossed corners
   (``tclsh benches/ref.tcl CORNER [KEY=VALUE ...]``). Fixed.

Reference pair headroom at ff, 105 °C and 0.665 V
   At ff with 105 °C and 0.665 V the pair's own Vsg falls to 0.15 V while its 6 kΩ loads held its
   drains at 0.20 V, so the bench read 0.069 V of pair Vsd there (``tclsh benches/ref.tcl ff_cold
   temp=105 vdd=0.665``). Its 0.67 mV of ripple in the same run was the end of the settling above.
   Loads of 4.5 kΩ gave 0.112 V (the operating point of a copy outside the project), and 4 kΩ gives
   0.128 V with the drains at 0.13 V. The lower drains left the mirror stage's 64-fin pair 0.10 V of
   Vsd at ss_hot. That pair now runs at l = 42 nm, which
   raises its Vsg, and the NMOS mirror below it is wider, which lowers its drains, so it keeps 0.12 V
   at ss. Fixed.

Reference error from the gain stage's DIBL
   With the 4 kΩ loads the first stage's gain fell from 1.9 to 1.4 at ss_hot, and the error reached
   −0.80 mV there (a copy of the bench outside the project). The gain stage, twice the mirror diode at
   twice its current, sits at about 0.43 V of Vds against the diode's 0.19 V, and its DIBL pulled
   stage2 8.4 mV under the diode's level at ss_hot. At l = 42 nm for the mirror and the gain stage that
   was 6.2 mV, and with the mirror stage's pair at l = 42 nm 5.6 mV (error −0.51 mV). A gain stage
   10 % under twice the diode's size leaves 1.8 to 2.9 mV at ss_hot, and the error stays within
   0.25 mV at every corner. Fixed.

Reference offset with the lower first-stage gain
   The 4 kΩ loads raised the reference's offset from 2.47 to 2.83 mV σ at tt and from 2.89 to 3.35 mV
   at ss_hot (the offset bench's 15 mV one-fin σ applied to each device in turn at the bench's
   operating point, outside the project), because the mirror stage's offset then counts more at the
   input. Source resistors of 500 Ω brought back 2.48 mV but left 55° of phase margin and 10.6 dB of
   gain margin at ff_cold. The mirror stage was doubled instead (a 128-fin pair and a 256-fin mirror,
   with a 464-fin gain stage), which gives 2.36 and 2.63 mV. Its junction capacitance took the gain
   margin at ff_cold to 10.4 dB. An 800 Ω zero resistor (for 1 kΩ) and 0.6 pF on ref (for 1 pF) bring
   it to 12.1 dB at 61° of phase margin. Fixed.

Receive-chain offset bench cost
   The first offset bench solved a fresh operating point for every step of the trim search. Newton
   from the quiet point's nodesets failed once the trim codes moved, and gmin and source stepping took
   50 to 60 CPU-s a step. Every run now starts from held node voltages: the quiet operating point for
   a seed's first run, else the end of the run before, with the eight trim DACs' levels for the new
   codes taken from a small operating point of the DACs alone (they drive only the slicers' trim
   gates). A search step then costs about 6 CPU-s at tt. Fixed.

Offset bench time step
   A largest time step of 4 ps instead of 2 ps took a third off the runs without mismatch at tt, but
   it moved slicer 1o's trip point from −0.40 to +0.34 mV and slicer 0e's trim step from 1.51 to
   1.39 mV (a copy of the bench over seeds 1 and 2), because the slicers' regeneration then sets the
   step. The bench keeps 2 ps, and the first run of every seed keeps its 16 periods for the seed
   settling below. A corner still costs 1896 and 2034 CPU-s at ss_hot and tt. Open.

Reference kicked by the clock tone's start
   A clock tone that starts at its mean gives the reference's filter a net charge in its first half
   cycle. The reference rose by 0.5 mV and took 3 ns to return, which moved bit 0's decoder output by
   0.9 mV. The offset bench starts the tone at its crest behind a 2 ps step from the mean. Fixed.

Slicer alternating near its threshold
   At ff_cold, seed 8, slicer 3o alternated its decisions (1, 0, 1, 0) over about 4 mV around its
   threshold, because each decision leaves the slicer leaning the other way. The trip measurement
   refused a run with more than a quarter of its decisions on the wrong side, so the ff_cold run
   stopped after seven seeds. The measurement now accepts up to a third and still centres on the
   band, and a test holds that run's decisions. The ff_cold run over all 16 seeds (``tclsh
   benches/offset.tcl ff_cold``, with the reference of before its loop was sped up) ended with four
   searches several codes from their offset: seed 5 slicer 3e at code 96, seed 11 slicer 0o at 64,
   seed 13 slicer 0o at 63 and seed 14 slicer 0e at 31, each residual beyond the measuring ramp (at
   least 8.6 to 14.5 mV). Each search took one wrong decision at its first or second bit, with 6 mV or
   more of overdrive. Three of the four are bit 0's slicers, which the reference reaches six times over,
   and the first decisions of a seed come 1.6 to 2.5 ns after the start from the quiet point without
   mismatch, while that reference took about 3 ns to settle. With the faster reference loop (see the
   reference's entries) the same four seeds at ff_cold (a copy of the bench with only those seeds)
   gave residuals within 2.1 mV on seeds 11, 13 and 14. Seed 5 still ended with 8.8 mV on slicer 1e
   (code 67), 6.7 mV on 2e (code 96) and 5.5 mV on 3e (code 80), under the 10 mV row but again beside
   binary boundaries, so wrong decisions with several mV of overdrive remain on that seed. Open.

Trim range against the whole path
   Over 16 seeds the untrimmed offset σ of each slicer's whole path (reference, four line buffers,
   decoder, slicer) is 21 to 39 mV at the slicer input, against a trim range of 31 steps each way
   (38 to 50 mV) (``tclsh benches/offset.tcl CORNER``). The trim covers about ±1.5σ instead of ±5σ,
   so 18 to 34 of the 128 searches at each corner end at code 0 or 63 and the largest residual is at
   least 16 to 18 mV against 10 mV. The searches that stay inside the range leave 1.8 to 4.8 mV. The
   path's σ must come down about 3.5 times (line-buffer and decoder pairs sized for offset), or a
   coarse offset DAC per decoder must take the rest, before this row can be met. The 7-bit trim that
   followed spans 94 mV at tt and 131 mV at ss_hot each way (63 steps of 1.5 and 2.1 to 2.3 mV), against
   an untrimmed σ of 28 to 42 and 29 to 44 mV. Over 16 seeds it leaves at most 7.5 mV at tt and 9.3 mV
   at ss_hot, but two searches at tt end at code 0 or 127, so the tt run fails. Its largest residuals
   come from searches that ended at code 63, next to the first trial at code 64, several steps from
   their offset, which points to the first decision after 16 clock periods. The ff_cold run was
   stopped after two seeds (largest residual 6.5 mV).

   With ``rx_c2c``'s current-limited stages and the settled start, the bench ran its 16 seeds to the
   end at every corner (``tclsh benches/offset.tcl CORNER``, with the reference of before its loop was
   sped up): largest residual 6.39, 2.96 and 2.58 mV at tt, ss_hot and ss_cold, and no search at a
   range end, while ff_cold failed as the entry on the slicer alternating describes. The untrimmed σ
   is 15.8 to 51.2 mV at tt and 17.1 to 42.4 mV at ss_hot by slicer, against 102 to 133 mV of trim
   each way, so the trim still covers only 2.0 to 3.2σ of the widest paths. The even and odd slicers of
   one bit share their whole path and differ by up to 20 codes on one seed, so most of that σ is the
   slicers' own, well above the 6.1 mV that the slicer bench estimates for the input pair alone. The
   likely cause, not yet isolated by a run, is the double-tail latch's mismatch, which reaches the
   input divided by the input stage's small gain. On the present cells (CI's signoff run) the residual
   is 1.97, 3.14 and 2.66 mV at tt, ss_hot and ss_cold, and the trim covers 2.0 to 3.5σ of the widest
   path at each corner. ±5σ of coverage needs the slicer's own offset down. Open for coverage.

Offset bench at ss_cold with the merged clock path
   At ss_cold the offset bench stops in its first run without mismatch, because slicer 0o takes only
   one decision in the quiet window from 0.125 to 0.375 ns (``tclsh benches/offset.tcl ss_cold``).
   The bench ran at ss_cold before ``rx_c2c`` was rebuilt with its duty trim, so the slicer clock's
   start at that corner is the first suspect. With ``rx_c2c``'s current-limited gain stages it stops
   the same way at tt, under signoff's netlist as from the cells (``SIGNOFF_CORNER=tt``, run once
   outside CI). Those stages and their input coupling settle over about 1 ns, later than the quiet
   window. Under signoff on the final cells the bench stops the same way at tt, its gain run finds no
   operating point at ss_hot (timestep too small), and it runs its seeds at ss_cold and ff_cold. The
   runs from the quiet operating point (without mismatch at the middle code and at the probe code) now
   wait ten clock periods before their quiet window, and the gain run takes its quiet point from
   ``spice::operating_point`` with gmin and source stepping (7.3 CPU-s at ss_hot, by source stepping),
   then solves the four mode steps from it. The bench then runs to its end at tt and ss_hot
   (``tclsh benches/offset.tcl CORNER``). Fixed.

Offset bench under signoff's netlist
   Under signoff the bench read no transistor to give its mismatch, because signoff's netlist is a
   list of ``.include`` lines, one a cell, and the bench read that file alone. It now replaces every
   ``.include`` line by its file before it draws the mismatch.

Seed settling in the offset bench
   With mismatch the reference and its filter settle for about 3 ns after a start from the quiet
   point without mismatch, and bit 0's quiet output moved by 15 mV over the search of seed 1 at tt.
   The first run of every seed now lasts 16 clock periods, so the later, finer steps of the search see
   a settled input. Fixed.

Decoder gain
   Gain 2 from four pairs at a 0.25 V output common mode needs a gm/Id of 32. NMOS bleed sinks take
   most of the current, and a common-mode loop drives them, because with no loop the common mode fell to
   0.15 V at ss_cold. The target comes from a supply divider, because the reference diode moved ±15 %.
   Four drain loads on one output still cap gain times bandwidth near 21 GHz per input, so the gain per
   input is 0.33 to 0.80 by mode and the main cursor about 44 mV at tt. Open.

Decoder gain and main cursor
   Four pairs on one output cap the gain per input, because the output carries all four pairs'
   current and their drains. Attempts (bit 2's DC gain from a line to its decoder output, in dB, at
   tt / ss_hot / ss_cold / ff_cold, schematic scratch runs):

   - PMOS pairs at the density of the line buffer's output diodes behind a 600 Ω shift left the
     line buffer's output mirror in triode at ss_hot.
   - Pseudo-differential mirror inputs with their own source resistors leave no room for a zero and
     gave 3.5 / −8.6 / 0.0 / 7.2.
   - Pairs at a quarter of the diode density behind a 150 Ω shift, 160-fin tails, a 0.19 V output and
     a bleed at 40 fins gave 7.6 / −1.4 / 6.1 / 9.3.
   - The I·R bias above raised the ss_hot cursor by 15 % and was not kept, for the deskew range.
   - Retuning the zeros for these pairs raised the t0 cursor at ss_hot from 17.8 to 28.9 mV and left
     bits 1 to 3 within 1 mV.
   - NMOS loads in triode with the decoder's reference at 2.9 kΩ, the last attempt on the line
     buffer's gain above, gave 5.2 / 0.3 / 7.0 / 2.7 and raised the cursor of bit 2 to 56.4 /
     22.2 / 53.5 / 47 mV. The load's resistance rises at the slow and hot corners, but at ss_hot the
     output pole of 2.1 kΩ against the decoder's drains takes part of the gain back, and bit 2's
     response at 8 GHz fell to 5.8 dB under DC.
   - Bit 2's zero at 4.5 kΩ and 150 fF instead of 3 kΩ and 100 fF, with the triode loads, lowered its
     DC gain by 17 % at ss_hot and raised its cursor from 22.2 to 23.1 mV, and lowered its path offset
     sigma at ss_cold from 23.5 to 19.0 mV (5.80 sigma of trim).
   - The lane with both (``tclsh benches/lane.tcl CORNER``, 556 bits, this receiver with its own
     clock path) made 13 errors at tt against 2 with the resistor loads, bit 2's eye falling from 0.5
     to −49.5 mV and bits 0, 1 and 3 losing 5 to 11 mV, and 24 errors at ss_hot against 10 (eyes −17.4
     / 3.0 / −15.3 / −0.5 mV against −10.5 / 6.2 / 0.7 / 4.5 mV). The one-bit pulse measures only the
     cursor and one bit either side, so it misses what a PRBS loses over longer runs. Which of the
     two changes (a zero at 236 MHz, a load whose resistance moves with its swing) cost the eye was
     not isolated. Neither change was kept.
   - Bleeds and their master at l = 84 nm, which lowered the summing decoder's output conductance
     (see below), took the common-mode loop out of its range here: the output sat at 0.263 V at
     ss_hot and bit 2's cursor fell from 15.7 to 14.3 mV (``tclsh benches/decoder.tcl ss_hot`` with
     the trial cell). Not kept.

   The main cursor through the channel is 28.9, 18.9, 15.7 and 18.8 mV on bits 0 to 3 at ss_hot
   against the 70 mV budget (``tclsh benches/decoder.tcl ss_hot``). Open.

Decoded crosstalk
   A one-bit pulse on t0 puts 30 % of bit 1's and bit 3's cursor on them at ss_hot, and t1 and t3 put
   24 % on bit 2 (``tclsh benches/decoder.tcl ss_hot``, deskew codes 14, 14, 4 and 14). The decoders'
   inputs match (spread 0 %). At a quarter of the transmitter's signal the crosstalk falls to 12 to
   13 %, so about half of it is large-signal: the all-low background holds line 1 64 mV below
   ``ref``, and a decoder tail keeps only 0.06 V when a line sits at its peak. The rest is linear and
   comes from line 3, whose 12 ps of extra length its lower deskew code offsets in delay but not in
   bandwidth. With every line at code 4 the crosstalk is 23 to 29 %, and with every line at code 14
   22 to 28 %, so the deskew codes move it between the bits rather than causing it.

   With a large ``rdeg`` each half of a split decoder tail follows its own input, so a tail loses the
   whole single-ended swing of the line buffer's output when a line sits at its peak, about 90 mV at
   a gain of 3. Keeping 0.1 V there needs about 0.19 V balanced, and so an output level 30 to 60 mV
   lower than the line buffer's, which its output mirror cannot give up at ss_hot (0.167 V of Vds
   against 0.149 V of saturation voltage). Attempts (decoder tail Vsd with a line at its peak at tt,
   schematic scratch runs and ``tclsh benches/deskew.tcl CORNER``):

   - The decoder's reference at 2.9 kΩ with the triode loads lowers the pairs' Vsg: 0.060 to
     0.067 V at tt, 0.118 to 0.138 V at ss_hot, 0.058 to 0.066 V at ss_cold, 0.033 V unchanged at
     ff_cold. Not kept, with the loads.
   - Tails of twice the current widen the pairs' linear range but raise their Vsg: 0.031 V.
   - Pairs of 96 fins: 0.082 V, at 1.7 GHz of the line buffer's bandwidth.

   The largest crosstalk of the four bits is 30 % at tt, 30 % at ss_hot, 29 % at ss_cold and 69 % at
   ff_cold (``tclsh benches/decoder.tcl CORNER``). Open.

Decoder settings for the weighted transmitter currents
   With bit currents of 0.30, 0.525, 0.75 and 0.525 mA and line 3's extra length at the TX end, the
   settings made for equal currents left bit 2's eye at −3.9 mV at ff_cold (``tclsh benches/decoder.tcl
   ff_cold``). At ff_cold the other three modes' pulses add up to about 75 % of every bit's cursor,
   each a scaled copy of the cursor's own shape. The decoder's settings act on all four inputs alike,
   so they leave that share where it is and can only trade gain against ISI. Settings that were tried
   and dropped (eye in mV at ss_hot / ff_cold, the decoder bench's pulse step on copies of this tree):

   - A higher gain trim (``rshunt`` 4 kΩ on bit 0, 8 kΩ and 40 kΩ on bits 1 and 3) gave 18.2 / 4.4,
     14.6 / 6.9 and 15.8 / 6.6. The higher differential load lowers the output pole and adds
     post-cursor, which costs more at ff_cold than the gain gives.
   - ``rdeg`` 2 kΩ on bit 2 gave 10.4 / −12.6, and 1.2 kΩ on bit 3 gave 11.5 / 4.2. Less degeneration
     makes the pairs less linear and raises the crosstalk share, although bit 3's tail kept 0.081 V
     instead of 0.066 V with line 1 at its peak at ff_cold.
   - ``cdeg`` on bit 0 of 20 fF (2.9 at ff_cold) and 120 fF (7.1), on bits 1 and 3 of 35 fF
     (11.1 / 8.7) and 65 fF (9.7 at ff_cold), and on bit 2 of 150 fF (10.3 at ss_hot) and 30 fF
     (10.7 / 4.3), each fell short of the settings used.

   With the settings used, bit 2's eye is 11.2 mV at ss_hot and 5.0 mV at ff_cold, and the smallest
   eye of any bit at any corner is that 5.0 mV. The crosstalk share at ff_cold remains open.

Current-summing decoder
   The decoder pairs convert the line buffer's output voltage back to current, and at 105 °C and
   with a line at its peak they lose gm/Id, output resistance and tail headroom. A decoder that sums
   currents instead was tried: the line buffer's output stage became a PMOS diode, each decoder
   copied it with PMOS mirror devices whose drains carry the Hadamard signs by wiring, and each
   bit's copies were summed into resistors to ground at 0.19 V for the slicer, with NMOS bleed sinks
   under the common-mode loop taking the DC that the load does not carry. A capacitor across each
   copy's source resistor gave the per-mode zero. Attempts (bit 2's main cursor through the channel
   at tt / ss_hot, schematic, ``tclsh benches/decoder.tcl CORNER`` with the trial cells):

   - Copies at half of the 24-fin output diode, 1 kΩ loads, no zero: 27.7 / 7.3 mV. At ss_hot the
     output diode sat at 0.19 V and left the output mirror 0.19 V of Vds.
   - A 48-fin output diode, copies at half of it, 200 Ω under the diode and 400 Ω under each copy
     with 20 to 200 fF of zero by mode: 36.0 / 10.8 mV.
   - Each bleed gate on its own 20 kΩ from the loop, so that a resistor from the output could cut
     the gain at low frequency, let the bleed's gate-drain capacitance pull its gate with the output
     and cut the bandwidth to 2.1 GHz at tt.
   - Unity copies, 1.5 kΩ loads and 160-fin bleeds at l = 42 nm: 51.3 / 11.4 mV. The output
     resistance was 620 Ω at tt and 290 Ω at ss_hot against 1.5 and 1.2 kΩ of load, because the
     bleeds carry about 1 mA at 0.19 V of Vds and take 0.94 and 2.6 mS.
   - The same with 400 Ω under the diode and each copy, for a larger zero: 11.2 mV at ss_hot, since
     the higher impedance of the diode node takes back what the zero gives.
   - Bleeds at l = 84 nm, with the junction stand-ins of the final sizes: t2 path gain 2.50 / 0.80 /
     1.68 / 3.99 at tt / ss_hot / ss_cold / ff_cold against 1.52 / 0.60 / 1.32 / 1.80 with the
     decoder pairs, but main cursor bits 0 to 3 of 87 / 58 / 46 / 58 mV at tt, 27 / 17 / 13 / 17 mV
     at ss_hot, 52 / 35 / 28 / 35 mV at ss_cold and 134 / 92 / 73 / 92 mV at ff_cold. The largest
     crosstalk was 28, 27, 28 and 43 % (69 % at ff_cold with the pairs). With a line at its peak the
     copies kept 0.45 V and the output mirror 0.20 V at the slow corners, but the bleed kept 0.158 V
     at ss_hot, 0.098 V at ss_cold and 0.064 V at ff_cold (``tclsh benches/deskew.tcl CORNER``). The
     deskew rows held (1.64 ps and 36.8 ps at ss_hot, 1.21 ps and 29.4 ps at ff_cold).
   - Copies at half of the 48-fin diode summed into 1.25 kΩ at about 0.45 V, where no bleed is
     needed, and NMOS source followers down to the slicer: t2 path gain 1.58 / 0.30 / 0.81 and bit
     2's cursor 32.4 / 5.0 / 14.8 mV at tt / ss_hot / ss_cold. The followers' gate-source voltage
     left their outputs at 0.137, 0.085 and 0.047 V, with their sinks in triode at the slow corners,
     and a higher summing node leaves the copies under 0.1 V of Vsd at ss_cold.
   - Low-frequency feedback into the bleeds at l = 84 nm, for a zero like the pairs' (each bleed
     gate on 5 kΩ from the loop, on 15 to 100 kΩ by mode from its own output and on 140 fF to
     ground): bit 2's cursor 51.9 / 15.3 mV at tt / ss_hot, and bits 0, 1 and 3 at 29.8, 20.1 and
     20.0 mV at ss_hot, against 28.9, 18.9 and 18.8 mV with the pairs. The divider pulls the bleed
     gates towards the output, so the loop no longer held 0.19 V: the output sat at 0.30 V at tt and
     0.33 V at ss_hot. With twice the loop current it sat at 0.30, 0.26 and 0.24 V at ss_hot,
     ss_cold and ff_cold, with bit 2's cursor at 15.7, 35.7 and 69.4 mV and 49 % crosstalk at
     ff_cold. That is about the pairs' cursor with the slicer's input 0.05 to 0.11 V above its
     level, and the attempt went no further than the decoder bench.

   The lane with the unity copies and the long bleeds (``tclsh benches/lane.tcl CORNER``, 556 bits)
   made 28 errors at ss_hot against 10 with the decoder pairs (eyes -8.1 / -4.9 / -11.2 / -1.1 mV),
   and 5 at ff_cold against 3 (bit 2 at -27.1 mV, bits 0, 1 and 3 open at 106, 59 and 58 mV). At
   ss_hot the receiver's operating point needed the held transient (106 CPU-s), where the cells with
   the pairs find it by Newton. The structure was not kept.

   Summing the currents removes the decoder pairs' loss, but not the loss that matters at ss_hot.
   From operating points at ±10 mV on one line (schematic scratch runs), the line buffer's chain
   delivers 0.59 of its tt signal current at ss_hot: stage 1 passes 0.87 of its tt share, the NMOS
   mirror 0.93, the PMOS mirror 0.83 and the output mirror 0.89. A summing node at 0.19 V then needs
   a bleed sink that carries about the copies' whole DC current, because the signal at a line's peak
   is close to that current, and at that Vds the sink's drain conductance takes the place of the
   pairs' drains. The cursor follows the gain near 4 to 8 GHz, and there the summing node, loaded by
   four copies and a bleed, gives no more than the pairs with their zero. Open.

Receive noise
   Bit 2's output carries 2.30 mV rms at ss_hot (10 MHz to 20 GHz, ``tclsh benches/decoder.tcl
   ss_hot``), against the 1.2 mV budget, and 2.53 mV with the zero at 300 ps that it had before. Four line buffers at gains of 1.5 to 3 feed each decoder, and
   the mirror chain's diodes are its main sources. The triode decoder loads raised it to 3.30 mV with
   the cursor, the cursor over the noise going from 6.5 to 7.0. Open.

Slicer offset coverage
   Over 16 fixed seeds, four line buffers and a decoder put 15.7 to 17.6 mV of offset sigma on the
   slicer input at tt, 7.8 to 8.8 mV at ss_hot and 17.9 to 20.3 mV at ff_cold, and the slicer pair
   adds about 6.1 mV (``tclsh benches/slicer.tcl CORNER``). Attempts:

   - The six-bit trim of ±39 mV covered 2.1 sigma at tt.
   - A seventh bit and a trim pair of twice the fins gave ±78 mV at 1.24 mV a step, 4.18 sigma at tt
     and 3.68 at ff_cold. The wider trim pair made the sliding-edge test at ss_hot dither over 8
     cycles, because the input stage no longer emptied within the low phase, and the reset devices
     went from 3 to 4 fins.
   - A differential gain of 0.46 gave 1.85 mV a step at tt but 2.14 mV at ss_cold, over the 2 mV step.
   - A gain of 0.44 gives 1.70 to 1.85 mV a step (1.95 mV largest, at ss_cold) and covers 5.89, 10.2,
     7.23 and 4.99 sigma at tt, ss_hot, ss_cold and ff_cold.
   - The decoder's triode loads move the path's gain, and its offset with it, from ff_cold to the
     slow corners. With bit 2's former zero (3 kΩ, 100 fF) the trim covered 4.58 sigma at ss_cold
     with the decoder's reference at 2.2 kΩ and 4.78 sigma at 2.9 kΩ, bit 2 being the worst
     (24.6 and 23.5 mV).
   - Bit 2's zero at 4.5 kΩ and 150 fF lowered its DC gain, and the trim covered 5.89, 7.50, 5.80
     and 5.92 sigma at tt, ss_hot, ss_cold and ff_cold. Neither the loads nor the zero were kept,
     because the lane lost eye with them (see the decoder gain above).

   The resized slicer lowered the step by about 5 % at every corner, and the trim covered 4.83 sigma
   at ff_cold. A differential gain of 0.46 (620 kΩ between the outputs) gives 1.75 to 1.85 mV a step
   (1.96 mV largest, at ss_cold) and covers 5.83, 10.6, 7.15 and 5.12 sigma at tt, ss_hot, ss_cold
   and ff_cold (``tclsh benches/slicer.tcl CORNER``, schematic). Met at every corner, with 0.04 mV
   left in the largest step.

Slicer sampling instant over the corners
   The slicer samples 11.9, 14.7, 15.3 and 10.4 ps after ck rising at tt, ss_hot, ss_cold and
   ff_cold (±0.75 ps, the sliding edge's resolution), a 4.9 ps span of untracked CMOS delay. The
   slicer's clock path was not changed in this round.

   With the resized slicer and the present rx_c2c it samples 10.4, 15.5, 13.8 and 7.8 ps after ck
   rising (a 7.7 ps span), and 11.7, 16.1, 14.5 and 10.0 ps with doubled wire loads (a 6.1 ps span)
   (``tclsh benches/slicer.tcl CORNER`` and ``CORNER wirex=2``, schematic). Resets of more than 5 fins
   on dp and dn load ckb and move the instant at ss_hot about 4 ps later (scratch runs), past the end
   of the bench's sliding edge. Open.

Slicer speed
   A PMOS StrongARM resolved 2 mV in about 60 ps at tt, with three devices stacked at 0.7 V. The slicer
   is a double-tail comparator (37.5 ps). Its first version held its previous decision, because the
   latch tail ran on ck itself, and it made wrong decisions at ss_hot, because the latch nodes were not
   reset in time. The latch tail now switches one gate later and the latch nodes have their own reset.

   At ss_hot with doubled wire loads the slicer bench then failed (pair d's sampling dithered over 6
   cycles, ``tclsh benches/slicer.tcl ss_hot wirex=2``) and took 62 to 65 ps from ck to q with 2 mV.
   Two causes were found. The latch's reset ends within about 10 ps of the next rising edge there, and
   the latch node's rise kicks dp through Nswp's gate-drain capacitance, so the 4-fin reset devices
   left 1 to 3 mV on dp − dn when evaluation started, always in favour of the previous decision. The
   latch then balanced near 0.22 V, where its regeneration time constant is 8.0 ps (the latch alone at
   ss_hot, wirex 2, schematic scratch run), and resolved only after ck fell.

   Attempts (clock to q with 2 mV at ss_hot, wirex 2, a single slicer on a 12 ps clock edge with its
   own rx_trim, schematic scratch runs; about 300 of them):

   - Reset devices of 8 fins on dp and dn removed the memory (the sliding edge switched within 2 ps)
     but loaded ckb and moved the sampling instant about 4 ps later, out of the bench's sliding range
     at ss_hot. 5 fins with a 9-fin latch reset were kept.
   - A 31-fin NMOS and 10-fin PMOS latch with 12-fin switches gave 46.6 ps while the junction stand-ins
     were left at the old fin counts. With the stand-ins scaled to the fins the latch did not resolve
     at all.
   - A PMOS-to-NMOS ratio near 1 raised the balance point from 0.22 to 0.46 V and cut the latch's own
     time constant from 8.0 to 5.8 ps, but the stronger PMOS held the previous decision through the
     reset (15 to 55 mV left at ck rising) and slowed the latch nodes' fall (65 to 70 ps). A PMOS
     equalizer across lp and ln removed the memory but not the delay.
   - A second stage with NMOS inputs on dp and dn under the cross-coupled NMOS (a StrongARM driven by
     the first stage) took 68 ps once its internal nodes were reset, and held its decision without.
   - Feedback from the latch to dp and dn, diode clamps on dp and dn, and cross-coupled NMOS on dp and
     dn each changed the delay by under 1 ps. A latch tail on ck, or none, held the previous decision.
   - Output stages driven only through lpb and lnb, with cross-coupled PMOS pull-ups, took 72 to 80 ps.
   - Faster clock-phase inverters (Nckbn 14 to 20 fins, Nckdp 12 to 16 fins) gained 1 to 3 ps and
     were not kept, because they belong to the clock path.
   - Random searches over the latch, reset and output sizes ended at 55 to 57 ps, where the sliding
     edge dithered over 6 to 8 ps. The dither there came from rx_trim, whose code buffers (about
     1 kΩ) left code 64 at −1.5 mV at the trim pair (0.5 mV at the slicer input), which moves the
     sampling instants of rising and falling 2 mV edges apart. Code buffers of 16 and 8 fins leave
     −0.45 mV.

   Even a 100 mV input takes 45.8 ps at ss_hot with doubled wires: ckb falls 6.3 ps after ck, the
   input stage's tail reaches 0.5 V at 14.5 ps, dp reaches 0.35 V at 23.5 ps, the winning latch node
   0.15 V at 34.5 ps and q crosses at 40 to 46 ps. A 2 mV input adds about 12 ps of regeneration. The
   large-signal path, not the latch's gain, sets most of the delay, so a faster clock edge into the
   input stage's tail is the next step.

   The slicer now has a 14-fin NMOS and 3-fin PMOS latch on a 45-fin tail, 8-fin switches, 9-fin
   latch resets, 5-fin dp resets, skewed isolating inverters (5 and 3 fins) and 7-fin q drivers, and
   rx_trim has code buffers of 16 and 8 fins with a differential gain of 0.46. Clock to q with 2 mV is
   37.1, 54.8, 52.7 and 26.4 ps at tt, ss_hot, ss_cold and ff_cold, and 39.5, 59.3, 56.7 and 27.7 ps
   with doubled wire loads (``tclsh benches/slicer.tcl CORNER`` and ``CORNER wirex=2``, schematic).
   Every one of these runs passes, but at ss_hot with doubled wires the decision still lands within
   3.2 ps of half a period. Open.

Slicer operating point at ss_cold
   With the resized slicer or rx_trim's new code buffers, either alone, Newton ended in NaN at
   ss_cold with doubled wires from the slicer bench's start, where the
   clock tone begins at its mean and rx_c2c's outputs sit balanced at 0.28 V. Gmin and source
   stepping failed too, and so did nodesets on the slicers' reset state alone. The bench now gives
   every slicer its reset state as nodesets and every node 10 GΩ to ground (under 0.1 nA), and Newton
   then converges by source stepping. Fixed in the slicer bench. The clock path bench passes with the
   resized slicer at tt and ss_cold (``tclsh benches/c2c.tcl CORNER``, schematic).

Clock path
----------

Clock converter duty
   An all-inverter converter took about 44 ps. The first converter used two PMOS CML stages into
   AC-coupled inverters, and weak cross-coupling of ck and ckb held its 2.9 ps high-time error at
   ff_cold under 1 ps. The cross-coupling stays in the present converter.

Clock buffer without gain at the slow corners
   The eight-stage line buffer gave the clock path a gain of 0.1 at ss_hot and ss_cold, so ``rx_c2c``
   never switched there. ``rx_clkbuf`` is now built on the current-mode ``rx_linebuf``. With the clock
   on one input of the replica decoder the tone reached ``rx_c2c`` at 19 mV at ss_hot, too little to
   switch it within a period, so the replica now takes the clock on all four inputs, as a decoded bit
   sums four lines. That gives 72 mV at ss_hot (``tclsh benches/c2c.tcl ss_hot``). Fixed.

Converter input at the decoder's level
   The PMOS-input converter could not run from the decoder's output level (review case R13). Its input
   is now AC-coupled into self-biased inverters, so it takes any level. Fixed.

CML gain stages at the coupled input
   NMOS pairs with resistor loads at a 0.5 V input level, their tails mirrored from a diode and a
   resistor, ran their tails in triode at 0.665 V and gave a gain of 0.7 over two stages at ss_hot (a
   deck run outside the benches). The converter uses self-biased inverters instead.

Duty trim in the clock buffer
   A current DAC that steered 1.5 µA units into the replica decoder's loads moved ck's high time by
   0.07 ps over its whole range at tt, because ``rx_c2c``'s coupling removes every DC offset ahead of
   it. The trim moved into ``rx_c2c``'s squaring stage. Its first version moved both phases' trip
   points the same way, which changes each phase's high time but hardly moves ckb against ck, so the
   two phases now move in opposite directions. With 2-fin units it reached only 1.9 ps either side of
   code 8 at tt, short of the untrimmed skew of −2.2 ps, so the unit is now 4 fins. Fixed.

Even and odd clock skew
   Each phase of ``rx_c2c`` is a single-ended inverter chain, so the tone's common-mode part moves ckb
   against ck. Diode-connected and cross-coupled inverters on the first stage reject it and brought the
   untrimmed skew at ss_hot from −3.6 to −1.3 ps (c2c bench, before the trim's unit was doubled). With
   the gain stage limits the skew at code 8 is −1.0 to +2.3 ps over the corners, and the trim's
   range (+4.7 to +13.3 ps at code 0, −5.7 to −7.2 ps at code 15) takes it out at every corner.

Untracked clock delay
   The drift budget (review case R16) allows 2 ps of span for the clock path's CMOS delay. With plain
   self-biased inverter gain stages, ``rx_c2c`` took 26.7 to 61.6 ps at centring code 25, the slicer
   sampled 7.9 to 16.2 ps after ck, so the untracked delay spanned 43.2 ps and the clock-to-data delay
   39.0 ps against the specification's 6 ps (``tclsh benches/drift.tcl CORNER``). The gain stages now
   draw their current through limits mirrored from a constant-gm bias in ``rx_c2c``, which slows the
   fast corners toward the slow ones. ``rx_c2c`` then takes 49.2 to 65.2 ps at centring code 8, the
   untracked delay spans 23.4 ps and the clock-to-data delay 20.3 ps (drift bench). The
   attempts, each on decks run outside the benches unless named:

   - Larger inverter stages (first stage 8 to 24 fins, drivers 72 to 96 fins) took a fixed 100 mV
     tone from a 1 kΩ source through ``rx_c2c`` in 29.6 ps at tt and 37.8 ps at ss_hot, against
     38.4 and 48.9 ps before.
   - The second stage coupled to the first without a capacitor was slower at every corner (42.4 ps at
     tt).
   - One inverter gain stage instead of two took 51.0 ps at ss_hot at centring code 0 and gave no
     clock at code 31, where the tone is smaller.
   - Two PMOS CML stages with 600 Ω loads, their tails on a copy of ``rx_linebuf``'s constant-gm bias,
     ahead of the inverter stage took 54.7 ps at ss_hot and 29.4 ps at ff_cold at centring code 0
     (``rx_c2c`` span 25.3 ps against 29.2 ps), and gave no clock at ss_hot at code 31 or at duty
     code 0.
   - Two NMOS CML limiting stages ahead of the coupling, with 1.2 kΩ loads, resistor tails and 16-fin
     pairs, their input coupled through 40 fF and biased at 6/7 of vdd, limited at 0.63 to 0.67 V
     peak to peak at ff_cold. At ss_hot each stage had a gain of only 0.8 to 0.9 at 8 GHz, so the tone
     into the inverters fell from 103 to 77 mV peak to peak, and ``rx_c2c`` took 64 to 68 ps at
     centring code 25 against 61 to 63 ps. With 400 Ω loads the gain was 0.5 per stage.
   - Input coupling of 40 fF instead of 20 fF loaded the replica decoder and took 63 to 67 ps at
     ss_hot at centring code 25.
   - Gain stage limits twice the present size (55 and 73 fingers) gave 38.5 ps at ff_cold and 64 ps
     at ss_hot, measured after 0.4 ns of settling as in the benches. Limits of 21 and 28 fingers gave 56.7 ps at
     ff_cold and 72.6 ps at ss_hot (15.9 ps apart, against 18.2 ps for the present 28 and 37 fingers
     on the same decks), but 60.4 ps at tt against 55.4 ps, which is about six centring codes and would
     push the trained centring code from 8 to about 2. Limits of 14 and 18 fingers gave no steady clock
     within the run at ff_cold. These decks measured after 1.6 ns of settling at centring code 25.

   With the benches settled for 14 clock periods (see below), the gain stages are now 48 fins each,
   against 24 and 32 before, on the same limits. The larger stages load the limits, which slows tt
   and ff_cold, while ss_hot, where each stage is held by its own devices, keeps its speed. Timed
   after 1 ns at centring code 8 on decks run outside the benches, ``rx_c2c`` took 50.1, 66.2, 59.9
   and 47.9 ps at tt, ss_hot, ss_cold and ff_cold before (18.4 ps apart) and 53.7, 66.1, 62.3 and
   51.6 ps after (14.5 ps apart). The drift bench, settled, gave the earlier stages a clock-to-data
   delay of about 1.2, 19.19 and −4.97 ps at tt, ss_hot and ff_cold (ss_cold was not run), at least
   24.2 ps apart, with an untracked delay at least 26.5 ps apart. It now trains centring code 4 and
   gives 1.60, 15.16, 11.71 and −3.62 ps, a span of 18.8 ps, with an untracked delay spanning
   21.1 ps. The attempts of this round, on the same decks unless named:

   - A 48-fin first stage alone took 66.3 ps at ss_hot and 49.9 ps at ff_cold.
   - Stages of 64 fins took 57.1, 67.3, 65.4 and 54.3 ps (12.9 ps apart), but 7.0 ps more at tt
     would put the trained centring code below 0.
   - Stages and a squaring stage of 96 fins took 70.4 ps at ss_hot, 58.3 ps at ff_cold and 62.4 ps at
     tt (the drift bench at centring code 5), out of the centring range at tt. 128-fin stages took 72.5 and 61.4 ps.
   - A first series of these decks had kept the junction stand-ins of the 24-fin stages. It showed
     spans of 2.8 to 6.8 ps for 96- and 128-fin stages, which were gone once each drain's junction was
     counted, because a stage's own drain load grows with its size.
   - Drivers starved from the same bias, through limits of 500 PMOS and 400 NMOS fins with 100 fF on
     each bias node, on a 48-fin first stage with the old stand-ins, were 2.4 ps slower at ss_hot,
     0.5 ps at ff_cold and 3.1 ps at tt. Limits of twice that size were 1.1, 1.9 and 2.1 ps slower.
     The limits take too much of the 0.665 V at ss_hot.
   - The squaring stage left out, with the trim on the second stage and the drivers fed from it,
     took 38.3, 46.8, 43.6 and 36.1 ps with 96-fin stages on the old stand-ins, 10.7 ps apart
     against 6.8 ps with the squaring stage on the same decks.
   - On the old stand-ins, limits of 36 and 48 fingers made every corner faster and the span 1.2 ps
     wider, and limits of 21 and 28 fingers made every corner slower. 40 fF input coupling on 96-fin
     stages left the span as it was and added 1 ps.

   The cause is twofold. The tone reaches ``rx_c2c`` with the data path's gain, 70 mV at ss_hot and
   284 mV at ff_cold, and the lag of its inverter stages grows both with slower devices and with a
   smaller tone. At ss_hot every stage is held by its own devices, which a larger stage cannot
   help, because it loads itself as much as it gains. The limits act at tt and ff_cold only, so each
   picosecond that they take off the span costs about a picosecond at tt, and the trained centring
   code leaves about 3.4 ps before code 0. The slicer's own span (7.8 ps) alone is over the 2 ps
   budget. Not yet tried: a limiting stage with more current than the devices give at ss_hot, slicer
   clock buffers starved from an I·R-constant reference, and an equal CMOS delay in the data path.
   Open.

Settling of the clock path benches
   The clock path and drift benches measured three cycles after 0.4 ns, while ``rx_c2c``'s coupling
   settles with 50 kΩ and 20 fF. A run of 30 tone cycles at centring code 8, each cycle timed (a deck
   run outside the benches), showed that over the benches' old window ``rx_c2c`` read 0.15 ps long at
   ss_hot and 1.4 ps long at ff_cold. At ss_cold and centring code 31 it read 3.5 ps short, and it
   took about 2 ns to come within 0.1 ps of its final value there. Every clock path transient of both
   benches now runs 14 clock periods (1.75 ns) before its three measured cycles. The drift bench's
   sliding edges still start about 0.7 ns into the tone, because each edge is timed against its own
   cycle's ``ck``. Fixed.

Sampling instant from slicers at a trim extreme
   The drift bench's first sampling run took one shared ``rx_trim`` at code 1, as the lane's clock
   path run does, which offsets the slicers by about 45 mV, so no 10 mV edge ever flipped them and the
   measure refused the run. The shared trim is at code 32. Fixed.

Operating point at ss, 0 °C and 0.735 V
   With the decoder's earlier degeneration (1.2 kΩ, 200 fF), the crossed corner
   ``tclsh benches/c2c.tcl ss_cold vdd=0.735`` found no operating point for its centring code 15
   transient (Newton, gmin and source stepping failed), and the bench failed there. With the present
   decoder it finds every operating point. The cause was not traced, so a change to the decoder or the
   line buffer can bring it back.

Lane
----

Operating point of the whole lane
   Newton iteration, gmin stepping and source stepping all fail on the whole lane. From zero, the
   BSIM-CMG models return NaN in the first iterations, the deskew units that are switched off leave
   nodes held only by leakage, on which Newton never settles, and gmin stepping fails on the coupled
   ladder. The first lane therefore took a 60 ns held transient as its operating point, 12 minutes
   at tt and 23 at ff_cold, and started each run from it with ``uic``. Now the transmitter bundle
   (with the channel's DC resistance and the RX terminations) and the receiver bundle (with its pads
   held at the transmitter's levels) find their own operating points within seconds, with 1 GΩ from
   every node to ground while they are solved. Their solutions are the lane's nodesets, and Newton
   alone then settles the lane in about one CPU-second. The transient starts from the lane's solution
   with every node given as ``.ic`` and no ``uic``, so the inductors carry their DC currents from the
   first step. The whole operating point takes 5.9 CPU-s at tt, 7.6 at ff_cold and 3.9 at ss_hot.

Receiver operating point at ss_hot
   Newton, gmin stepping and source stepping from zero all fail on the receiver bundle at ss_hot
   (NaN in the trim DACs' nodes, singular matrices inside the slicers and ``rx_c2c``), and the held
   transient behind them was capped at 120 CPU-s. Under eight jobs on eight cores in CI the cap was
   reached, so both ss_hot lanes gave no figure where an earlier CI run had given them. A cap by
   seconds decided a row. The receiver now takes nodesets from its blocks' own operating points
   (``bundle::nodesets``): the reference and trim DACs from the pads and codes, then the reference
   ports, the line and clock buffers, ``rx_c2c`` and the decoders, then the slicers, each with its
   inputs on sources at the levels its drivers reached. Newton alone then settles the receiver in
   0.2 to 0.3 CPU-s at every corner and at both doubled-load corners, and the held transient and
   every CPU cap are gone from the bench library. The offset bench's quiet point is found the same
   way.

Latches at their balance point
   The reference follows the clock line's own static level at DC, so the clock path is balanced in
   the operating point, and ``rx_c2c`` and every slicer latch rest at their balance points
   (``ck`` and ``ckb`` at 0.337 V at tt). Nodesets that give them a side made Newton diverge. The
   balance is a valid DC state and the clock takes the latches out of it within the 4 ns before any
   decision is compared.

TX bias disturbed at the start of traffic
   With the ``uic`` start from the held transient, the TX current rose from 19 to 23 mA through the
   counted window at tt. From the Newton operating point it is 24.58 mA at both ends of the window
   (0.013 % change, ``tclsh benches/lane.tcl tt``). The clock line's mean still rises by about
   1 mV between 4 and 13 ns, and the reference follows it.

Slow lane
   The first lane had 2,770 devices and ran at about 130 s per nanosecond. The select was slimmed and
   the deskew units of one stage and code were merged into one instance. A lane corner then cost about
   60 CPU-minutes in CI: 12 to 23 minutes of held transient, a 112 UI eye scan and a 208 UI record at
   about 8 CPU-s per UI. The scan is gone (the codes come from block runs), the operating point comes
   by Newton, and the transient uses the trapezoidal rule at a 2 ps largest step instead of Gear at
   1 ps. Over the first 32 UI from one start, both stay within 0.6 mV and 0.2 ps of Gear at 0.5 ps
   on the decoded bits and the slicer clock. Over the whole 210 UI record from one start, run side by
   side, Gear at 1 ps took 18,455 time points and 5.22 CPU-s per UI, the trapezoidal rule at 2 ps
   12,299 points and 3.59 CPU-s per UI, and the two differ by at most 0.1 mV on the decoded bits,
   0.05 ps on the slicer clock and 0.02 mV on the worst eye. Device evaluation takes 87 % of the time
   and the channel ladder under 2 %, so the ladder keeps its 44 sections. Of the points at a 2 ps
   largest step, 63 % are shorter than it. ngspice shortens the step after every corner of the PWL
   and pulse sources, about 12 a UI, two thirds of them on the aggressors, which is the likely cause
   but was not measured on its own.

Centring from block runs
   Until the controller trains on the model, the centring code comes from block runs: the clock
   line's tone through ``rx_clkbuf``, ``rx_c2c`` and the slicers against each line's step through
   ``rx_linebuf`` and each bit's ``rx_decoder``. A step into a slicer pair, with ``rx_c2c`` timed on
   its own, put the clock 14 ps early, because ``rx_c2c`` loads ``rx_clkbuf`` and the tone's swing
   sets ``rx_c2c``'s delay. With the path timed in one piece, the eye centres of the lane at tt still
   sit 2.8, 3.3, 9.2 and 2.9 ps after the sampling instant, where the block runs put them within
   2.2 ps of it. A step's half-level crossing does not show how intersymbol interference moves the
   eye centre, least of all on the lossy t2 mode. On the current-mode receive chain the same method
   put the eye centres 8.4 to 13.7 ps after the sampling instant at tt (``tclsh benches/lane.tcl
   tt``). From the lane's own waveforms, the clock path came within 1.8 ps of its block run, while
   each bit's mean data crossing came 4 to 5 ps later than the steps predicted on bits 0, 1 and 3 and
   14.5 ps later on bit 2. Driving each mode's step into the channel moved the arrivals by about 3 ps
   only, so most of the error is the decoder's: its zero makes a step cross early while the decoded
   data's eye centre sits later. The centring now takes each bit's one-bit pulse peak through the
   channel and the receive chain instead. At tt that moved the centring from code 26 to 31, the end of
   the clock path's range, and the eye centres to 4.5 to 9.0 ps after the sampling instant. Open until
   the clock path has range beyond the data path's at every corner.

Lane clock path timed before its coupling settled
   With ``rx_c2c``'s current-limited gain stages, the lane at ss_hot sampled about 20 ps after the
   eye centres, and all four bits erred (85 errors in 552 bits, ``tclsh benches/lane.tcl ss_hot``).
   Its clock path block run timed each centring code from 0.2 ns after the tone started, while
   ``rx_c2c``'s input coupling (50 kΩ, 20 fF) settles over about 1 ns, and the limited stages read
   several ps short at ss_hot before it has. Each centring code now runs 1.9 ns and is timed after
   1.2 ns, at five codes instead of nine to hold the cost. The clock path and drift benches now settle
   for 14 periods (see the clock path above).

Lane at ff_cold
   The clock path (``rx_clkbuf``, ``rx_c2c`` and the slicer clock) is 11 ps shorter at ff_cold than at
   tt, while the data path barely moves, so even at centring code 31 with the data four codes earlier
   the block runs put the eye centres 7 to 11 ps after the sampling instant, and the lane shows
   13.7 ps on bit 0. The decoder outputs also swing ±0.4 V differentially there (±0.05 V at tt), and
   bits 1 to 3 close with 47 errors in 560 bits. With the current-mode receive chain and the
   pulse-peak centring the lane at ff_cold made 3 errors in 556 bits (CI's signoff run, centring code
   18), and with the 48-fin ``rx_c2c`` 2 errors (CI's next run, centring code 14, bits 0, 1 and 3
   centred within 4.1 ps). Bit 2 alone closes (−9.9 mV), where the decoded crosstalk reaches 69 %
   (decoder bench). Open.

Launch delay in the lane
   With ``tx_dly`` placed between every select and its cell in ``tx_bundle``, line 3's extra length in
   its TX breakout (``python -m model.ladder --stub tx``) and the lane taking its launch codes from
   the launch delay bench at its own corner (the latest line at code 2, the clock line at the data
   lines' mean code), the lane made 0 errors in 556 bits at tt with a worst eye of 64.2 mV and 0.55 UI
   (35.5 mV with the extra length at the RX end), 0 errors at ss_cold with a worst eye of 25.5 mV and
   0.41 UI (7.3 mV), and 3 errors in 556 bits at ss_hot against 18, with bits 1 and 3 at 14 to 15 mV
   (``tclsh benches/lane.tcl CORNER`` on that tree, schematic; ff_cold was not run to its end). The
   transmitter's operating point then needed logic levels for every launch delay's latches, from a
   switch-level pass with vbp taken low, and ``tx_bias`` solved alone for the bias nodes. Two things
   kept it out at first. Its cost: 20 instances of 64 devices add about 1,280 devices, the lane took
   8.2 to 9.3 CPU-s per UI and 2,650 to 2,810 CPU-s a corner against 5.3 to 5.7 and about 1,900, and
   the transmitter bench 2,113 CPU-s at ff_cold, past sign-off's 30 minutes a run. And its timing:
   the clock line at the data lines' mean code launches about 9 ps after the aligned data, so at
   ss_hot the sampling instant landed 9.8 to 10.9 ps after the eye centres with the centring at code
   0. The leaner cells tried for the cost (above) lost lone bits and range, so the lane now carries
   the 64-device cell. The clock path's five codes run in one transient to win back 160 CPU-s a
   corner, and the transmitter bench runs under an hour's limit. The cost stays over the lane's
   1,500 CPU-s (``signoff/pending``, lane_cost), and the timing at ss_hot waits for the clock path
   locked to the clock's period. Open.

Training levels behind the launch delays
   With the launch delays in the bundle, the line current follows its clock edge by 100 to 170 ps,
   and the transmitter bench's training run sampled each level one unit after the middle of its
   longest run, which at ss_hot lay outside the run at the pad: the level of the ones read 0.123 V
   and that of the zeros 0.162 V, and the 80 % crossings of the last two edges into runs were never
   found, so the bench stopped and clock_mean_match had no value at ss_hot (CI's signoff run). The
   training run now samples each level the traffic's mean delay after the middle of its run and ends
   two periods after its last measured edge. Fixed.

Later deskew codes for the centring at ss_hot
   With the launch delays in the lane, the clock line launches at the data lines' mean code, about
   9 ps after the aligned data, and at ss_hot the sampling instant stays about 10 ps late with the
   centring at code 0. Letting the centring move every line later together (to deskew codes 14 and
   15) put the sampling instant on the eye centres by the block runs, but the line buffers'
   bandwidth at those codes closed more eye than the timing gained: 15 errors in 548 bits, with bits
   0 and 2 closed and bits 1 and 3 at 7.3 and 7.9 mV, against 3 errors in 556 bits with the codes
   low (``tclsh benches/lane.tcl ss_hot``, schematic, with the earlier decoder settings). Dropped.
   The clock path locked to the clock's period is to bring the sampling instant onto the eyes.

Launch delays at doubled wire loads
   With every wire load doubled, the lane's launch delay block run (``tclsh benches/txdly.tcl CORNER
   wirex=2 lane``) failed at ss_hot and ss_cold: code 31's eighth output edge falls after the end of
   the bench's 14-bit pattern, so that measure finds no crossing, ngspice voids the run and the lane
   has no launch delays (CI's signoff run). The lane trains its lines at codes 2 to 17, so the block
   run is to measure codes up to 20 only. Open.

Clock converter stopped by mismatch at ff_cold
   In the offset bench at ff_cold, seed 5, every slicer's search ended beside a binary boundary
   (codes 64, 96 and 31, residuals beyond the measuring ramp), because the slicers got no clock:
   after about 0.5 ns ``ck`` and ``ckb`` both sat near 0.69 V (``tclsh benches/offset.tcl ff_cold`` on
   the cells with the 48-fin gain stages, and the seed's first run repeated with ``rx_c2c``'s nodes
   probed). The second gain stage is self-biased through its 50 kΩ at its own trip point, which its
   current limits set, while the squaring stage behind it is DC-coupled and unlimited. On this seed
   the NMOS limit of the second stage held its source node at 0.2 to 0.29 V while the PMOS limit kept
   only 45 mV, so the stage's bias point rose and its limited swing (0.36 to 0.63 V) stayed above the
   squaring stage's trip point. Both squaring outputs stayed low and both drivers high. The same seed
   gave wrong codes on three slicers with the 24- and 32-fin stages as well. The squaring stage must
   see its input around its own trip point (coupled and self-biased like the gain stages, or limited
   like them so that the two trip points track), and the clock path bench must run with mismatch.
   Open.

Centring on the mean of wrapped eye centres
   The lane's centring took the code whose four eye centres, each wrapped into half a UI of the
   sampling instant, averaged nearest zero. At ss_hot with doubled wire loads no code within the clock
   path's range reached the eyes, and code 30 put bits 0 and 2 29.9 and 27.9 ps late and bits 1 and 3
   28.6 ps early, half a UI from every eye, with a mean near zero (113 errors in 552 bits, CI's
   signoff run). The centring now minimises the largest distance of any bit's eye centre from the
   sampling instant, so a range that cannot reach the eyes ends at the reachable code nearest them.
   Fixed in the procedure, with a test of that case. In CI's next signoff run the lane at that corner
   centred at code 0, 0.7 to 6.7 ps from the eye centres by the block runs, and made 61 errors in 556
   bits instead of 113. The clock path's range still ends there, and the centring moves the data lines
   only earlier, never later. Open for that range.

Slicer bench at the lane's own corner
   The lane runs the slicer bench for its sampling instant and passed on only overrides given on its
   own command line. Under signoff the corner comes from the environment, so at ss_hot with doubled
   wire loads the slicer bench ran at wirex 1 (its deck carried ``.param wirex=1`` after signoff's
   header) and gave the lane a sampling instant of 14.0 ps from the wrong corner. Every setting that
   differs from the named corner's row is now passed on, with a test. The resized slicer passes at
   ss_hot with wirex 2 (see Slicer speed), and the lane there got its sampling instant in CI's next
   run. Fixed.

Slicer bench with the resized slicer and the 48-fin converter
   The resized slicer and the 48-fin gain stages of ``rx_c2c`` each passed the slicer bench on its own
   cells at every corner and wire load, but together, in CI's signoff run (through the lane), the
   bench failed twice. At ff_cold it measured an ``rx_c2c`` duty error of 2.06 ps against its 2 ps
   check. At ss_cold with doubled wire loads pair d's sliding edge ended 15.4 ps after ck and the slicer
   still took the new level on every cycle, so the sampling instant lies beyond the edge's range and
   the bench gave none. The lane at that corner then read no decisions. The edge's range must reach
   further after ck. Open.

Errors that never failed a bench
   The bench library matched ngspice's error lines with ``\b``, which in Tcl is a backspace, so an
   ``Error:`` line never failed a run. It uses ``\y``.

Operating points from ngspice's own held transient
   When Newton, gmin stepping and source stepping fail, ngspice runs a transient with held sources of
   its own and returns its end state as the operating point, with no more than a note in the log.
   The deskew bench's line-buffer run took 36 of its 40 operating points this way at tt. The bench
   library now prints a note for each such run and fails it where Newton is required.
   ``spice::operating_point`` takes Newton from nodesets, with gmin and source stepping where a deck
   asks for them, and nothing behind it.

Bad bench arguments
   ``tclsh benches/lane.tcl tt wirex`` ignored the malformed override and ran the whole lane, and
   ``tclsh benches/deskew.tcl bogus`` ended in a Tcl stack trace. Every bench now takes its corner
   and overrides through the bench library, which refuses anything else with one line and exit
   code 2 before any simulation.
