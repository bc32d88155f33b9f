..
   ---------------------------------------------------------------------------
   clock_phases.rst    lane at more bench clock phases, generated
   ---------------------------------------------------------------------------
   Written by python3 -m khafe.wiretable --phases from the lane runs of commit 882d819
   (make clockphases: signoff sim signoff/khafe.toml lane --corner ss,ff --at clock_phase=0.25,0.5 --at ffe_wire=1 -j 4 --out build/clockphases/runs).
   Edit the generator, not the table.

.. list-table::
   :header-rows: 1

   * - Figure
     - Unit
     - ss, phase 0 (882d819)
     - ss, phase 0.25 UI
     - ss, phase 0.5 UI
     - ff, phase 0 (882d819)
     - ff, phase 0.25 UI
     - ff, phase 0.5 UI
   * - First rising edge of the bench clock
     - ps
     - 20.00
     - 35.62
     - 51.25
     - 20.00
     - 35.62
     - 51.25
   * - Bits compared
     -
     - 272
     - 280
     - 280
     - 280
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
     - 64.6
     - 65.0
     - 63.3
     - 54.6
     - 57.6
     - 45.2
   * - Eye width at the slicer input
     - UI
     - 0.94
     - 0.95
     - 0.95
     - 0.92
     - 0.89
     - 0.78
   * - Sampling instant from the eye centre, even
     - UI
     - 0.007
     - 0.011
     - 0.011
     - 0.035
     - 0.046
     - 0.042
   * - Sampling instant from the eye centre, odd
     - UI
     - 0.077
     - 0.048
     - 0.067
     - 0.005
     - 0.009
     - 0.005
   * - Model eye against the lane's eye
     - %
     - 5.6
     - 7.3
     - 7.5
     - 6.8
     - 13.4
     - 13.9
   * - Scan eye against the lane's eye
     - %
     - 12.7
     - 12.6
     - 8.4
     - 6.2
     - 2.2
     - 2.4
   * - Timing margin at 1e-12 (model)
     - UI
     - 0.57
     - 0.59
     - 0.58
     - 0.60
     - 0.65
     - 0.55
   * - Trained delay code
     -
     - 7
     - 3
     - 2
     - 9
     - 16
     - 25
   * - Trained main tap (tap 1)
     -
     - 12
     - 16
     - 17
     - 17
     - 12
     - 9
   * - Trained data phase code
     -
     - 14
     - 28
     - 21
     - 18
     - 14
     - 10
   * - Trained data phase select
     -
     - 0
     - 0
     - 0
     - 1
     - 1
     - 1
   * - Trained monitor phase code
     -
     - 14
     - 28
     - 21
     - 18
     - 15
     - 10
   * - Trained monitor phase select
     -
     - 0
     - 0
     - 0
     - 1
     - 1
     - 1
   * - Monitor word slip
     - words
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
