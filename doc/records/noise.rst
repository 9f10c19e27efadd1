Noise spectrum at SHOUT
-----------------------

From ``make record-noise`` at commit c83ea11, which ran ``python3 -m nestrak.records noise`` and ``signoff sim signoff/nestrak.toml noise --corner tt,ss_cold,ss_hot,ff_hot -j 2 --out build/records/noise``. The spectra are the noise bench's .noise at SHOUT in operation (reset open, servo slow), 40 points a decade, on transistors with the extracted preamplifier core. The integral runs from 1 kHz. Every point is in ``build/records/noise_spectrum.csv``.

.. list-table::
   :header-rows: 1

   * - Frequency (Hz)
     - tt: nV/rtHz / uV rms
     - ss_cold: nV/rtHz / uV rms
     - ss_hot: nV/rtHz / uV rms
     - ff_hot: nV/rtHz / uV rms
   * - 1e3
     - 244.70 / 0.0
     - 205.91 / 0.0
     - 261.99 / 0.0
     - 269.61 / 0.0
   * - 1e4
     - 108.54 / 13.4
     - 87.66 / 11.1
     - 121.18 / 14.6
     - 127.17 / 15.2
   * - 1e5
     - 70.17 / 27.8
     - 57.41 / 22.6
     - 79.67 / 31.2
     - 84.87 / 33.2
   * - 1e6
     - 66.30 / 67.5
     - 57.03 / 56.4
     - 76.97 / 77.3
     - 76.89 / 80.1
   * - 1e7
     - 133.57 / 336.5
     - 113.38 / 298.8
     - 140.33 / 380.4
     - 144.16 / 358.7
   * - 1e8
     - 19.22 / 670.5
     - 14.24 / 534.3
     - 17.26 / 657.9
     - 25.01 / 791.4
   * - 1e9
     - 6.19 / 709.6
     - 5.65 / 566.3
     - 5.59 / 698.1
     - 6.62 / 839.4
   * - ENC
     - 0.1385 fC
     - 0.1153 fC
     - 0.1469 fC
     - 0.1615 fC

Failures: none.
