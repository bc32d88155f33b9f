..
   ---------------------------------------------------------------------------
   margin_table.rst    wire study margin table, generated
   ---------------------------------------------------------------------------
   Written by python3 -m khafe.wiretable from the lane runs of commit f58f2a5
   (make wirestudy: signoff sim signoff/khafe.toml lane --corner tt,ss,ff --at ffe_wire=1,2 -j 3 --out build/wirestudy/runs).
   Edit the generator, not the table.

.. list-table::
   :header-rows: 1

   * - Figure
     - Unit
     - tt, wire ×1
     - tt, wire ×2
     - ss, wire ×1
     - ss, wire ×2
     - ff, wire ×1
     - ff, wire ×2
   * - Bits compared
     -
     - 272
     - 272
     - 279
     - 279
     - 272
     - 272
   * - Bit errors
     -
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - Eye height at the slicer input
     - mVppd
     - 52.3
     - 57.7
     - 67.3
     - 69.7
     - 49.6
     - 55.6
   * - Eye width at the slicer input
     - UI
     - 0.80
     - 0.91
     - 0.94
     - 0.94
     - 0.84
     - 0.91
   * - Sampling instant from the eye centre, even
     - UI
     - 0.006
     - 0.020
     - 0.008
     - 0.013
     - 0.058
     - 0.063
   * - Sampling instant from the eye centre, odd
     - UI
     - 0.059
     - 0.072
     - 0.080
     - 0.087
     - 0.026
     - 0.029
   * - Model eye against the lane's eye
     - %
     - 5.9
     - 7.4
     - 2.3
     - 0.3
     - 16.4
     - 12.6
   * - Scan eye against the lane's eye
     - %
     - 11.5
     - 4.9
     - 13.8
     - 16.8
     - 4.7
     - 2.2
   * - Timing margin at 1e-12 (model)
     - UI
     - 0.50
     - 0.65
     - 0.59
     - 0.52
     - 0.56
     - 0.65
   * - Trained delay code
     -
     - 10
     - 7
     - 5
     - 6
     - 8
     - 12
   * - Trained main tap (tap 1)
     -
     - 12
     - 13
     - 14
     - 14
     - 18
     - 13

Lane runs of commit f58f2a5 (``make wirestudy``, which runs ``signoff sim signoff/khafe.toml lane --corner tt,ss,ff --at ffe_wire=1,2 -j 3 --out build/wirestudy/runs``), from the schematic under the lane's mismatch draw, each comparing the bits given in the table. The timing margin is from the model.
