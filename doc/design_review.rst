Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and who worked concrete
cases through it (R1 to R12). A second reading of the plan against the specification added C1 to C4,
and the revision after the first lane was reviewed once more (R13 to R17). R18 to R27 come from the
review of the corners and its revision, and R28 was found in a fresh-clone CI run at that review.
Each row gives the failing case, its severity, the fix and the test or run that covers it. A row whose
cover is not built yet says so, and its part stands in ``signoff/pending``.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R1
     - Diagonal 70 Ω RX terminations on a bundle with kL 0.45 and kC 0.35 reflect a large share of t0
       and t2 at each end, and the echoes return every few UI.
     - blocks the eye and model rows
     - The RX terminates each mode in its own impedance (``rx_termnet``, Y = T·diag(1/Zk)·Tᵀ/4). The TX
       keeps 70 Ω per line. Per-mode decoder gains equalise the unequal launch amplitudes.
     - ``python -m model.channel`` prints Zk and each bit's echo share at rscale 0.8, 1.0 and 1.2.
       ``python -m model.pda`` prints the model eye for both terminations. Both are in the datasheet.
   * - R2
     - The centring scan cannot see a whole eye when the clock trains near a range end.
     - blocks the PRBS rows
     - Deskew trains around mid-range, centring uses the deskew stages and units, and the eye scan rules
       for edges out of range.
     - Not built yet: the logic and its bench cases. Until then the lane takes its deskew and centring
       codes from block runs at the same corner, with no eye scan.
   * - R3
     - Fixed plus switched loads on ``rx_linebuf`` cap its bandwidth near 10 GHz.
     - blocks the eye or deskew rows
     - No fixed units. 31 switched units over several stages.
     - ``benches/deskew.tcl`` gives the delay at every code, and gain and bandwidth at codes 0, 4, 15
       and 31, loaded by four decoders, at all four corners. The bandwidth misses its budget, see C3.
   * - R4
     - Clock-to-data drift adds to 7.4 to 7.9 ps on the plan's own numbers.
     - blocks the drift goal
     - Every path budgeted as a span over the corners, a ``tx_sel`` in the clock path, replicas loaded
       like the data path.
     - The ``tx_sel`` and the replica loads are built, and the clock replica decoder takes the clock on
       all four inputs. ``benches/drift.tcl`` prints every term per corner, see R16.
   * - R5
     - Bit 0 sums four line-minus-ref differences, so a reference error reaches its slicer eight
       times over.
     - blocks the PRBS rows at the slow corners
     - ``rx_ref`` is a two-pole filter near 0.5 GHz with a buffer. The clock line's mean equals the data
       lines' mean. The lane starts the reference from its settled value.
     - ``benches/ref.tcl`` prints the error, ripple and settling. The lane sets ``.ic`` on the reference
       nodes. ``benches/offset.tcl`` first runs the receive chain without mismatch and prints the
       offset at every slicer, the reference error and its share at bit 0's slicers. Each consumer
       of the reference has its own RC port (``rx_refport``), so no line buffer's kickback reaches
       the others. ``benches/refloop.tcl`` prints the loop's crossover and margins, and the reference
       settles within 3.4 ns at every corner and crossed corner (``benches/ref.tcl``).
   * - R6
     - The budget assumed 20 mV of ISI and 5 mV from aggressors, well below what the channel gives.
     - blocks the eye and model rows
     - ISI and crosstalk from the model's per-mode pulse responses, a CTLE zero per decoder, and bundle
       spacing for aggressor crosstalk of at most 5 mV.
     - ``python -m model.pda`` with aggressors. The bundle gap is 3.5 line pitches.
   * - R7
     - Decoder noise gives about 2 mV rms and a 0.21 UI model eye.
     - blocks the model eye row
     - Noise budgeted per stage at ss_hot.
     - ``benches/decoder.tcl`` runs ``.noise`` on four line buffers and the decoders with the slicer
       load (bit 2 output noise 2.4 mV rms at ss_hot against 1.2 mV, still open).
   * - R8
     - The trim covers the StrongARM alone, while calibration must null the whole path.
     - blocks the offset row
     - Size the path for offset and cover ±5σ of it.
     - ``benches/offset.tcl`` over 16 fixed seeds with mismatch on every device of the receive path,
       each slicer trimmed by the calibration's binary search. At tt, ss_hot and ss_cold the largest
       residual is 1.97 to 3.14 mV. At ff_cold one seed stops ``rx_c2c`` and every search on it goes
       wrong, and the trim covers only 2.0 to 3.5σ of the widest path. Still open, see the pending
       list.
   * - R9
     - The training bit taken from bit 0's mux loads it far more than the others.
     - costs margin
     - The training stream has its own ``tx_mux2``, and every mux drives four selects.
     - ``benches/tx.tcl`` prints each bit's delay and edge.
   * - R10
     - Fixed bias currents let the swing fall to 0.45 of typical at ss_hot.
     - costs margin
     - Currents that set swings are referenced to a resistor of the same kind.
     - ``benches/tx.tcl`` prints IU, I0 and the I·R product at rscale 0.8, 1.0 and 1.2.
   * - R11
     - CI time of 36 to 40 minutes against the 30-minute aim.
     - costs the aim
     - A lane run simulates at most 300 bit times per line (176 here), and faults aim at short benches.
     - ``.ci/run`` prints its wall time.
   * - R12
     - A careless mixed dielectric puts 10 to 25 ps of modal delay spread on 30 mm.
     - blocks the eye width
     - A near-homogeneous stackup, with the modal delays reported.
     - ``python -m model.channel`` prints each mode's delay and the spread (1.1 ps on pulse peaks).

Second reading
--------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - C1
     - Mismatch in the four clock-buffer stages skews even and odd sampling by up to 10 ps at 3σ,
       and nothing trims or measures it.
     - blocks the eye rows on real parts
     - A signed duty trim in the clock path, set by equalising the even and odd eye centres, and the
       clock path in the mismatch seeds.
     - The trim sits in ``rx_c2c``, behind the AC coupling that blocks every offset ahead of it, and
       ``benches/c2c.tcl`` prints its range and step at all four corners. The clock path is in the
       offset bench's circuit, with every device's mismatch drawn there.
   * - C2
     - With the training mux on CK_I, a line with no skew shows no transition inside the centring range.
     - blocks training
     - The training ``tx_mux2`` runs from CK_Q/CK_QB, so training edges arrive near the sampling edge.
     - Built in ``tx_bundle``. The training state, which must measure each line's skew with the
       centring and deskew sweeps together, is not built yet and stands in the pending list.
   * - C3
     - Switched loads add delay by slowing poles, so four stages cannot give the deskew range at
       10 GHz.
     - costs eye margin
     - The stage count is set from the total delay at code 31.
     - ``benches/deskew.tcl`` gives the range and step at all four corners (met) and the bandwidth at
       codes 0, 4, 15 and 31. The bandwidth still misses its budget (about 9 GHz at code 0 and 5 GHz
       at code 15), see the design failures.
   * - C4
     - A 35 Ω clock line at the data lines' floor sits 32 mV below their mean, so bit 0 is lost.
     - blocks the PRBS rows
     - The clock line's floor is set apart so its RX mean equals the data lines' mean.
     - ``tx_bias`` gives the clock line 1.10 mA (the realised Z(t0) is 151.8 Ω). The row
       ``clock_mean_match`` of ``signoff/amamode.toml`` holds the difference of the means from
       ``benches/tx.tcl`` within 1 mV at every corner (−0.17, −0.62, −0.42 and +0.01 mV at tt,
       ss_hot, ss_cold and ff_cold).

Revision after the first lane
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R13
     - A decoder moved to half the supply leaves no headroom for the tail of ``rx_c2c``'s PMOS input
       or for a PMOS slicer pair, so the slicers get no clock and decide too slowly.
     - blocks the PRBS rows at every corner
     - Each stage's output level is set for the input that it drives, ``rx_c2c`` is AC-coupled, and
       stages near half the supply have no tail.
     - The decoder's output sits at 0.19 V for the slicer's PMOS pair, ``rx_c2c`` is AC-coupled into
       tail-less inverter stages, and ``benches/deskew.tcl`` and ``benches/c2c.tcl`` print every tail's
       Vsd and every inverter's bias at all four corners. The slicers are clocked rail to rail at all
       four corners (``benches/c2c.tcl``), and the lane takes decisions at every corner. The slicer
       decides a 2 mV input in 54.8 ps at ss_hot and 59.3 ps with doubled wire loads, inside the
       62.5 ps half period (``benches/slicer.tcl``).
   * - R14
     - The first line-buffer stage and the ``rx_ref`` pair at the lines' level leave their tails
       about 0.1 V or less at ss_cold.
     - blocks the eye and PRBS rows at ss_cold
     - Both pairs sized for weak inversion, with the tail's Vsd at least 0.1 V at ss_cold at the
       line's positive peak. IU stays 0.5 mA.
     - ``benches/deskew.tcl`` prints the first stage's tail Vsd with the line at its positive peak
       (0.191 V at ss_cold, 0.201 V at ss_hot) and ``benches/ref.tcl`` the reference pair's Vsg and
       tails at all four corners. The reference's error is within 1 mV at every corner, its pair
       keeps at least 0.128 V of Vsd (at ff, 105 °C and 0.665 V) and both tails at least 0.29 V at
       ss_cold.
   * - R15
     - IU raised to 0.75 mA takes the lane over the energy row, and the first energy figure was read
       while the TX current still rose.
     - blocks the energy row
     - IU stays 0.5 mA, and the receiver with its clock path may take up to 28 mW at tt.
     - ``benches/tx.tcl`` gives the settled TX power (15.66 mW for cells, floors and bias and 1.59 mW
       for muxes and selects at tt). ``benches/lane.tcl tt`` prints the TX and RX power separately and
       the energy per decoded bit.
   * - R16
     - About 42 ps of untracked CMOS delay in the clock path spans 18 to 25 ps over the corners
       against the 6 ps drift row.
     - blocks the drift goal
     - The untracked CMOS delay's span comes down to 2 ps or less.
     - ``benches/drift.tcl`` prints every term with its span at all four corners. ``rx_c2c``'s gain
       stages are current-limited from a constant-gm bias and sized at 48 fins to load those limits.
       With every clock path transient settled for 14 periods the untracked span is 20.9 ps
       (``rx_c2c`` 12.7 ps, the slicer's sampling instant 8.2 ps, CI's signoff run), down from
       43.2 ps with plain inverter stages. The row is still missed: the clock-to-data delay spans
       18.6 ps against 6 ps (see the datasheet's clock path section).
   * - R17
     - A 300 UI lane at today's cost per point takes about 30 CPU-minutes, and the TX bias was still
       settling inside the counted window.
     - costs the CI aim, and energy and eyes read unsettled
     - No scan run, operating points by Newton from nodesets, and a TX bias with a start-up path and a
       diode-held vbp.
     - ``benches/lane.tcl`` prints its CPU seconds per UI and the TX current's change over the counted
       window (0.013 % at tt). On the first receive chain a corner took 600 to 710 CPU-s; on the
       current one, with the pulse and settled clock-path block runs, 987 to 1,198 CPU-s in CI's last
       signoff run, within the 1,500 CPU-s budget (1,549 to 1,636 CPU-s in an earlier run under a
       heavier load). ``benches/tx.tcl`` at all four corners finds every operating point by Newton
       and shows the cells, floors and bias within 1 % from the first clock period of traffic.
   * - R18
     - With one cell current for every bit, mode k launches into Zk ∥ 70 Ω, so t2 gets 10.4 mV a line
       against t0's 24 mV, and bit 2's decoded pad eye is 25.5 mV (21.3 mV at rscale 1.2, model).
     - blocks the eye rows and the PRBS rows at ss_hot and ff_cold
     - Each bit's cells carry their own IU_k (0.30, 0.525, 0.75 and 0.525 mA at tt, as whole fingers of
       one replica unit), with IU0 + IU2 = IU1 + IU3.
     - ``python -m model.transmit`` chooses the weights and prints each bit's pad eye and the line
       levels. ``benches/tx.tcl`` prints each bit's step on every line at four corners. The lane with
       these cells (standalone runs, 556 bits a corner) is error-free at tt, ss_cold and ff_cold, with
       the worst eye at tt 35.5 mV against 12.8 mV before.
   * - R19
     - Line 3's 12 ps stub at the RX end is the model's only source of decoded crosstalk (10 to 17 %),
       and it holds lines 1, 2 and 4 at deskew codes 14 to 16.
     - blocks the eye rows and misses the crosstalk stretch row
     - The stub moves to the TX end behind the 70 Ω source, and a per-line launch delay (``tx_dly``)
       launches lines 1, 2 and 4 later.
     - ``python -m model.transmit`` gives both ends. ``benches/txdly.tcl`` gives the launch delay's
       step, range and drift at four corners, and runs under sign-off at each. The lane carries the
       stub in line 3's TX breakout and a ``tx_dly`` before every cell, takes its launch codes from
       the launch delay bench at its own corner, and trains every RX line at deskew code 4 or 5
       (``benches/lane.tcl`` at every corner in CI's signoff run).
   * - R20
     - The untracked CMOS clock delay spans 20.9 ps over the corners, and the drift is 18.6 ps
       against 6 ps.
     - blocks the drift goal
     - A delay-locked clock path on the forwarded clock's own period.
     - Not built yet.
   * - R21
     - Under seed 5's mismatch at ff_cold ``rx_c2c`` stops clocking.
     - blocks the offset rows at ff_cold
     - The squaring stage coupled and self-biased like the gain stages, or limited like them.
     - Not built yet (offset bench at ff_cold).
   * - R22
     - The gain from a line to bit 2's decoder output spreads 3.0 times over the corners, and the
       decoder outputs compress at ff_cold.
     - costs the eye rows at ss_hot and ff_cold
     - Spread at most 1.6 times, at most 5 % compression, judged after R18 to R21.
     - Not judged yet (deskew and decoder benches).
   * - R23
     - With unequal IU_k a held line with two cells on and two off carries 1.88 mA against the
       traffic mean of 2.35 mA, 22.5 mV below ref, which bit 0 sums to beyond the trim.
     - blocks the PRBS rows through OFFSET_CAL
     - Held lines keep bits 0 and 2 on and bits 1 and 3 off, and the offset bench takes its quiet lines
       from the transmitter's held current.
     - ``benches/tx.tcl`` compares the quiet and held levels with the traffic mean at four corners:
       within 0.13 mV statically, but 0.29 to 3.2 mV under traffic against 0.2 mV, because a switching
       cell loses current while its pair changes over (listed as open). ``benches/offset.tcl`` drives
       its lines at the held level from the cells' own fingers.
   * - R24
     - The phase slicer samples its own clock tone, so its offset and phase are one observable.
     - breaks the lock budget
     - AC-coupled phase slicer inputs with a switch that ties them during OFFSET_CAL.
     - Not built yet.
   * - R25
     - A reset to the greatest delay can stick, and a starved gain stage can stop the clock.
     - blocks lock at ss_hot
     - Reset to the least delay, starved stages after the squaring stage, coarse then fine acquisition.
     - Not built yet.
   * - R26
     - The CML residual, the lock error and a clock launch delay at a fixed middle code overrun the
       4 ps drift budget.
     - costs the drift row
     - The clock line's launch delay at the mean of the trained data codes, and the drift bench with
       the transmitter.
     - The clock line's four cells carry ``tx_dly`` at the rounded mean of the data lines' launch
       codes in the lane (``benches/lane.tcl``). Open: the drift bench does not include the
       transmitter yet.
   * - R27
     - A locking clock-path run before every lane corner, 20 launch delay instances and 16 seeds locked
       from reset take the lane and CI past their aims.
     - costs the CI aim
     - Lock once per corner, seeds and lane start from that lock, launch delay units merged per code.
     - Open. The launch delay's units are merged per code bit, but the block has 64 devices, so its
       20 instances add about 1,280 devices to the lane, not 13 %. Leaner cells of 32 and 34 devices
       lost lone bits at the slow corners and range at ff_cold and were dropped (design failures),
       so the lane carries the 64-device cell at 7.6 CPU-s per UI (``benches/lane.tcl ss_hot``,
       standalone). The lane's clock path runs its five centring codes in one transient (140 CPU-s
       against 302 at tt).
   * - R28
     - The receiver bundle's operating point fails Newton at ss_hot (NaN in the trim DACs' nodes), and
       its held-transient fallback was capped at 120 CPU-s. Under CI's load the cap was reached, so
       both ss_hot lanes gave no figure.
     - blocks every ss_hot lane row on a loaded machine
     - The receiver takes nodesets from its blocks' own operating points, solved in rounds from the
       pads and codes onward, and Newton then finds its point at every corner. No held fallback and
       no CPU cap remain in the bench library.
     - ``tests/test_bundle.py`` checks the rounds. Run standalone on the lane's operating point at
       tt, ss_hot, ss_cold, ff_cold and both doubled-load corners, the receiver came by Newton in
       0.2 to 0.3 CPU-s and the whole lane by Newton in 1.6 to 2.0 CPU-s at each. The offset bench's
       quiet point came by Newton at all four corners the same way.
