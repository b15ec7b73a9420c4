Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and who worked concrete
cases through it (R1 to R12). A second reading of the plan against the specification added C1 to C4.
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
     - Not built yet: the logic and its bench cases. The lane script keeps the designed centring code
       unless its own eye measurement puts the centre a unit or more away.
   * - R3
     - Fixed plus switched loads on ``rx_linebuf`` cap its bandwidth near 10 GHz.
     - blocks the eye or deskew rows
     - No fixed units. 31 switched units over several stages.
     - ``benches/deskew.tcl`` gives the delay at every code, and gain and bandwidth at codes 0, 15 and
       31, loaded by four decoders (tt run in the datasheet). The bandwidth misses its budget, see C3.
   * - R4
     - Clock-to-data drift adds to 7.4 to 7.9 ps on the plan's own numbers.
     - blocks the drift goal
     - Every path budgeted as a span over the corners, a ``tx_sel`` in the clock path, replicas loaded
       like the data path.
     - The ``tx_sel`` and the replica loads are built. The drift bench is not built yet.
   * - R5
     - Bit 0 sums four line-minus-ref differences, so a reference error reaches its slicer eight
       times over.
     - blocks the PRBS rows at the slow corners
     - ``rx_ref`` is a two-pole filter near 0.5 GHz with a buffer. The clock line's mean equals the data
       lines' mean. The lane starts the reference from its settled value.
     - ``benches/ref.tcl`` prints the error, ripple and settling. The lane sets ``.ic`` on the reference
       nodes. The receive-chain offset run is not built yet.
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
     - ``benches/decoder.tcl`` runs ``.noise`` on the decoder. The receive-path noise run is not built
       yet.
   * - R8
     - The trim covers the StrongARM alone, while calibration must null the whole path.
     - blocks the offset row
     - Size the path for offset and cover ±5σ of it.
     - Not built yet: the offset bench over 16 seeds.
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
     - A signed offset trim in ``rx_clkbuf``, set by equalising the even and odd eye centres, and the
       clock path in the mismatch seeds.
     - Still open: no trim is built and no mismatch bench exists yet.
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
     - ``rx_linebuf`` has eight stages. ``benches/deskew.tcl`` at tt gives a 33 ps range at 1.12 ps steps
       with 6.5 GHz bandwidth at code 15 and 4.9 GHz at code 31, short of the budget. Still open.
   * - C4
     - A 35 Ω clock line at the data lines' floor sits 32 mV below their mean, so bit 0 is lost.
     - blocks the PRBS rows
     - The clock line's floor is set apart so its RX mean equals the data lines' mean.
     - ``tx_bias`` gives the clock line 1.10 mA (the realised Z(t0) is 151.8 Ω). The row
       ``clock_mean_match`` of ``signoff/amamode.toml`` holds the difference of the means from
       ``benches/tx.tcl`` within 1 mV at every corner. It is met at tt, ss_hot and ss_cold, and the
       bench finds no operating point at ff_cold yet.
