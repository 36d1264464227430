.. ============================================================================
.. doc/measure.rst                 measurement routines of sauce
.. ============================================================================

======================
Measurement routines
======================

1 Coherent FFT
==============

1.1 Operation
-------------

``sauce.measure.fft.sthd(samples, cycles)`` gives the S/THD of a coherent record of N samples that holds exactly M cycles of the input. Row 1 of the weight stage reads it from the 20 phase-2 output samples of a record over 3 input cycles (*sauce architecture*, sections 7 and 8). The record needs no window, because the fundamental falls exactly on bin M of the real FFT. Harmonic k falls at k M cycles, which the sampling folds to bin k M mod N, and a bin above N/2 folds again to N minus that bin.

S/THD is the power in the fundamental's bin over the summed power in the bins of harmonics 2 to 9, in dB. No other bin is counted, so noise and a tone beside a harmonic's bin stay out of the figure, which is therefore not SINAD. The DC bin is ignored, so the record may sit at VCM. The keyword ``highest`` changes the last harmonic counted.

The result holds the following fields.

.. list-table:: Result of sthd
   :header-rows: 1
   :widths: 22 58 20

   * - Field
     - Meaning
     - Unit
   * - sthd_db
     - fundamental's power over the sum of the harmonics' powers
     - dB
   * - amplitude
     - peak amplitude of the fundamental, 2 abs(X[M]) / N
     - as the samples
   * - fundamental_bin
     - M
     -
   * - harmonics
     - order, folded bin and level in dBc of each harmonic, in order
     - dBc

The stage's record of 20 samples over 3 cycles places the harmonics on the bins below. Together with the fundamental on bin 3 they take every bin from 1 to 9, and DC and Nyquist (bin 10) stay free.

========= === === === === === === === ===
Harmonic  2   3   4   5   6   7   8   9
========= === === === === === === === ===
k M       6   9   12  15  18  21  24  27
Bin       6   9   8   5   2   1   4   7
========= === === === === === === === ===

1.2 Refusals
------------

Every harmonic must have a bin of its own, apart from the fundamental, DC and Nyquist. The routine raises ValueError, naming N, M and the harmonics concerned, for each of these records:

- N and M with a common factor, since the record then repeats a shorter one
- a harmonic on the fundamental's bin (N = 8, M = 3 puts harmonics 7 and 9 on bin 3)
- a harmonic on the DC bin, or on the Nyquist bin N/2 of an even N
- two harmonics on one bin

With N and M coprime, harmonics up to H take separate bins off DC and Nyquist exactly when N is greater than 2 H. A record too short for its harmonics is refused by the same rules, and harmonics 2 to 9 need at least 19 samples. M must be a whole number from 1 to below N/2. A sample that is NaN, infinite or not a number (a string, None, a boolean) fails with its index, as does a record that is not a flat sequence. A fundamental below 1e-9 of the largest sample is refused as no signal, because rounding alone leaves that much in the bin of a constant record. Harmonic bins that are all exactly zero are refused, because S/THD is then unbounded.

1.3 Post script
---------------

A bench prints its samples as ``NAME00 = value`` to ``NAME19 = value`` (three digits from 101 samples on), and the post script reads them with the same parser as every other post script.

.. code-block:: text

   python3 -m sauce.measure.fft [LOG] --prefix NAME --samples N --cycles M [--highest H] [--figure FIGURE]

LOG defaults to ``$SIGNOFF_DIR/run.log``, as ``signoff`` starts its post scripts. The script prints ``NAME_sthd_db = value``, or ``FIGURE = value`` when ``--figure`` is given. A missing log, a missing sample, a sample printed twice with different values, a garbled sample, an ngspice error line or any refusal of section 1.2 exits with status 1 and a message on stderr, and nothing is printed on stdout. A malformed argument exits with status 2.

1.4 Tests
---------

The cases below are run by ``pytest -q tests/test_fft.py`` (78 passed, in about one second). The synthetic records are 0.3 V sines, and the hand value is the level placed in the record.

.. list-table:: Test cases of the coherent FFT
   :header-rows: 1
   :widths: 50 25 25

   * - Case
     - Hand value
     - Accepted
   * - harmonic 3 at -60 dBc, N = 20, 32 and 101 (M = 3, 3, 7), with and without phase and a 0.6 V offset
     - 60.0 dB, amplitude 0.3 V
     - 0.1 dB, 1e-9
   * - harmonics 3 and 5 at -60 and -66 dBc, in both orders
     - 59.03 dB, each level at its own harmonic
     - 1e-6 dB
   * - harmonics 4, 6 and 9 generated at 12, 18 and 27 cycles
     - bins 8, 2 and 7 at -54 dBc
     - 1e-6 dB
   * - a tone at -40 dBc on bin 10 of N = 40, beside harmonic 3 on bin 9
     - not counted
     - 1e-6 dB
   * - a tone on the Nyquist bin of N = 20, and a 0.6 V offset
     - not counted
     - 1e-6 dB
   * - levels of harmonics 2, 3 and 9 against a direct correlation at each bin
     - the correlation's level
     - 1e-6 dB
   * - N = 19, M = 3 (shortest record) and M = 1 and 9 of N = 20
     - 60.0 dB
     - 0.1 dB
   * - fundamental of 0.3 V times 4e-9 and 1e-9 on 0.6 V
     - measured, refused
     -
   * - N and M not coprime, harmonic on the fundamental's, DC or Nyquist bin, two harmonics on one bin, N = 18, 17, 12 and 3
     - refused with the values named
     -
   * - M of 0, -3, 10 and 11 for N = 20, M not a whole number, highest harmonic 1, harmonic 10 in 20 samples
     - refused
     -
   * - NaN, infinite, string, None and boolean sample, a string or a 2-D array as record, an empty or constant record
     - refused
     -
   * - post script on a good log (harmonics 3 and 5 at -60 and -70 dBc, samples printed to 7 digits)
     - 59.586 dB
     - 0.01 dB
   * - post script on a missing log, a log missing one sample, a garbled or NaN sample, a sample printed twice, an ngspice error
     - exit 1, message on stderr
     -

The post script was also run by hand on a log of the same record written to build/fft/run.log. ``python3 -m sauce.measure.fft build/fft/run.log --prefix v --samples 20 --cycles 3`` printed ``v_sthd_db = 59.58588976`` against 59.58607 by hand, -10 log10(1e-6 + 1e-7), and exited with status 1 and ``figure v13 missing from the output`` once the line of v13 was removed. No ngspice record of the weight stage has been read yet, because the stage bench is not built.
