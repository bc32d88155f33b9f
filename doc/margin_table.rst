..
   ---------------------------------------------------------------------------
   margin_table.rst    wire study margin table, generated
   ---------------------------------------------------------------------------
   Written by python3 -m khafe.wiretable from the lane runs of commit 882d819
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
     - 280
     - 280
     - 272
     - 272
     - 280
     - 280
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
     - 59.4
     - 57.9
     - 64.6
     - 74.0
     - 54.6
     - 57.4
   * - Eye width at the slicer input
     - UI
     - 0.92
     - 0.91
     - 0.94
     - 0.94
     - 0.92
     - 0.89
   * - Sampling instant from the eye centre, even
     - UI
     - 0.015
     - 0.011
     - 0.007
     - 0.005
     - 0.035
     - 0.059
   * - Sampling instant from the eye centre, odd
     - UI
     - 0.066
     - 0.041
     - 0.077
     - 0.069
     - 0.005
     - 0.026
   * - Model eye against the lane's eye
     - %
     - 7.6
     - 10.0
     - 5.6
     - 1.2
     - 6.8
     - 9.9
   * - Scan eye against the lane's eye
     - %
     - 7.6
     - 9.5
     - 12.7
     - 13.5
     - 6.2
     - 3.1
   * - Timing margin at 1e-12 (model)
     - UI
     - 0.64
     - 0.62
     - 0.57
     - 0.57
     - 0.60
     - 0.64
   * - Trained delay code
     -
     - 8
     - 15
     - 7
     - 6
     - 9
     - 12
   * - Trained main tap (tap 1)
     -
     - 12
     - 9
     - 12
     - 15
     - 17
     - 14

Lane runs of commit 882d819 (``make wirestudy``, which runs ``signoff sim signoff/khafe.toml lane --corner tt,ss,ff --at ffe_wire=1,2 -j 3 --out build/wirestudy/runs``), from the schematic under the lane's mismatch draw, each comparing the bits given in the table. The timing margin is from the model.
