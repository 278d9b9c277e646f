AM-AM and AM-PM over mismatch
=============================

The amam testbench was run over 30 fixed-seed mismatch samples at tt by ``make mismatch``
(``signoff sim benches/mismatch.toml amam --corner tt``), with the drawn core simulated from its
extraction and the bias cell and detector from their schematics. ``benches/mismatch.toml`` adds
two rows on the same figures with ``samples = 30`` and the limits of the AM-AM and AM-PM rows. The
run is outside CI, because the specification holds AM-AM and AM-PM over corners, not over
mismatch.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - Nominal
     - Least
     - Greatest
     - Sigma
   * - AM-AM, worst over phi (dB)
     - 0.38
     - 0.08
     - 0.88
     - 0.22
   * - AM-AM at phi = 70 deg (dB)
     - -0.38
     - -0.88
     - +0.19
     - 0.25
   * - AM-PM, worst over phi (deg)
     - 0.76
     - 0.69
     - 0.84
     - 0.04
   * - stage-gate edge, 10 to 90 % (ps)
     - 63.0
     - 62.6
     - 63.9
     - 0.27
   * - drain efficiency at phi = 60 deg (%)
     - 25.1
     - 23.9
     - 26.5
     - 0.61

Every sample meets the limits of 1 dB and 8 deg. Five of the 30 samples exceed 0.7 dB of AM-AM,
the margin that the schematic keeps at the corners for extraction, with 0.88 dB at worst (sample 7).
The error comes almost wholly from phi = 70 deg. There a timing skew between the branches adds to
or takes from the outphasing angle, and AM-AM moves about 0.42 dB for each degree. Mismatch
therefore spreads AM-AM on both sides of its nominal value, while AM-PM, which follows the common
part of the two branches' edge shifts, hardly moves. The worst sample sits 0.12 dB inside the
limit. Mismatch was not run at the other corners. At ss_cold, where the nominal AM-AM is larger, the
same spread added to the nominal figure would pass 1 dB, which is an estimate and not a run.
