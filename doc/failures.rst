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
   from 8.9 ps to under 7 ps. Bit 0's pad edge (17 ps mean) still misses the 10 ps budget, because its
   mode sees 47.9 Ω against about 170 fF per line.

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

Receiver
--------

Line buffer gain at ss_hot
   Each of the eight stages has a gain of gm/Id times a load voltage near 0.1 V, and gm/Id falls from
   7.8 at tt to 5.35 at ss_hot. Over eight stages the DC gain falls to 0.012 at ss_hot. A constant-gm
   bias did not help, because the tails leave saturation at 0.665 V. Open.

Line buffer bandwidth at high codes
   Real poles at this gm per unit capacitance cannot carry a 33 ps range above about 5 GHz at code 31.
   Series resistors between stages cut the code-0 bandwidth to 8.3 GHz and were dropped. The last stage
   was raised to 40 fins and 800 µA to drive the decoders, which brought code 0 to 10.1 GHz. Open.

Reference ripple and error
   Kickback from five line buffers into 100 fF gave 1.03 mV of ripple, so the output capacitor is 1 pF.
   The output device ran at 0.11 V against the mirror diode's 0.3 V and gave a 2 mV error. It now has
   24 fins.

Decoder gain
   Gain 2 from four pairs at a 0.25 V output common mode needs a gm/Id of 32. NMOS bleed sinks take
   most of the current, and a common-mode loop drives them, because with no loop the common mode fell to
   0.15 V at ss_cold. The target comes from a supply divider, because the reference diode moved ±15 %.
   Four drain loads on one output still cap gain times bandwidth near 21 GHz per input, so the gain per
   input is 0.33 to 0.80 by mode and the main cursor about 44 mV at tt. Open.

Slicer speed
   A PMOS StrongARM resolved 2 mV in about 60 ps at tt, with three devices stacked at 0.7 V. The slicer
   is a double-tail comparator (37.5 ps). Its first version held its previous decision, because the
   latch tail ran on ck itself, and it made wrong decisions at ss_hot, because the latch nodes were not
   reset in time. The latch tail now switches one gate later and the latch nodes have their own reset.

Clock converter duty
   An all-inverter converter took about 44 ps. Two CML stages drive AC-coupled inverters, and a 2.9 ps
   high-time error at ff_cold is held under 1 ps by weak cross-coupling of ck and ckb.

Lane
----

Operating point of the whole lane
   Newton iteration, gmin stepping and source stepping all fail on the whole lane. A start from
   ``uic`` with only the bias nodes set leaves the rest at zero, and the kick drives ``tx_bias`` into a
   state it leaves only after about 25 ns. A 60 ns transient with the sources held finds the operating
   point, but it stopped on a too small time step for some deskew and centring codes at tt and at
   ff_cold. The lane now finds the operating point once a corner, tries other held-transient steps when
   one fails, writes every node as ``.ic`` and starts each run from it with ``uic``. The codes only
   switch capacitors in, so one operating point serves them all. At ff_cold the 5 ps step fails and the
   2 ps step succeeds, in about 23 minutes. The deskew bench's and the transmitter bench's own
   operating points also fail at ff_cold. Open.

TX bias disturbed at the start of traffic
   The operating point is found with the clocks stopped. When traffic starts, the twenty cell sources
   kick ``vbp``, and the bias amplifier, which slews 1 pF at 20 µA, needs tens of nanoseconds to
   recover. At tt the TX current rises from 19 to 23 mA through the counted window. Open.

Slow lane
   The first lane had 2,770 devices and ran at about 130 s per nanosecond. The select was slimmed and
   the deskew units of one stage and code were merged into one instance.

Errors that never failed a bench
   The bench library matched ngspice's error lines with ``\b``, which in Tcl is a backspace, so an
   ``Error:`` line never failed a run. It uses ``\y``.
