Design review
=============

The plan was reviewed before any circuit was drawn, and a second reading of the plan and the
specification followed. Each finding that held is kept here with the test or run that now covers it.
Severity is the reviewer's: serious findings would have let a row pass on a wrong figure or a dead part.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 27 24

   * - #
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - R1
     - The noise budget was set at 27 C. At ff_hot kT is 19 % higher and the MIM 11 % lower, so the
       budget that gave 66.0 dB at 27 C gives about 65 dB there.
     - serious
     - Budget written at ff_hot (kT/C about 104 uV, OTA under 100 uV). Integrating capacitors kept at
       8 pF.
     - row dr at every corner (noise bench scales the capacitors by the corner's measured MIM ratio)
   * - R2
     - The OTA's noise read only over 450 to 550 kHz misses the fold-over of a 66 to 88 MHz closed-loop
       noise bandwidth sampled at 8 MHz, 12 to 13 dB low.
     - serious
     - The OTA's closed-loop noise in each frozen phase network is integrated over the whole band and
       taken as a variance per sample through the discrete-time transfer to B.
     - noise bench (``benches/ota_noise.sp``), ``tests/test_noise.py`` known-answer cases
   * - R3
     - kT/C summed through each capacitor's own transfer is about 90 uV at 8 pF, not 124 uV.
     - minor
     - Figure corrected; R1 is the reason for 8 pF.
     - row dr, ``ktc_uv`` printed by the noise bench
   * - R4
     - With vcmi at 0.28 vdd and a long PMOS pair, the pair's source would sit above the supply at
       ss -40 C, 1.62 V.
     - serious
     - Input pair L 0.15 um with its bulk on its source, vcmi = 0.22 vdd.
     - ``tail_v`` printed by the ota_ac bench; rows pm and ring_all at ss_cold
   * - R5
     - A tgate with pfet_01v8 has a dead band near 1.06 V at ss -40 C, 1.62 V (about 80 kOhm).
     - serious
     - Tgates use pfet_01v8_lvt; R_on C at most 5 ns from 0.3 to 1.3 V.
     - tgate_ron bench (``ron_max_ohm``, ``ron_c25_ns``) at every corner; row hd3 at ss_cold
   * - R6
     - An AR(2) fit without a constant term reads Q 4.82 for a 10 mV offset on a 0.5 V ring.
     - serious
     - Fit with a constant term, burst sized so that B rings to at least 0.5 V differential.
     - ``tests/test_ringdown.py`` (+10 mV and -10 mV offsets); ``ring_vpk`` printed; row q_trim_mc
   * - R7
     - The trim table read literally put code 8 at 463 kHz, Q 3.97.
     - minor
     - Fixed part 0.84 of nominal, LSB 2 % of nominal, code 8 exactly nominal.
     - row ring_tt; ``tests/test_trim.py`` at 465 kHz and 535 kHz
   * - R8
     - A tone that starts at full amplitude leaves its natural response at -68 to -75 dBc after 16 us.
     - minor
     - The tone ramps in over its first 4 us. Its test shows that the ramp leaves about -73 dBc, not
       below -80 dBc, because the envelope still settles with the 3.2 us time constant. That is below
       both HD3 rows, so the 16 us settle is kept.
     - ``tests/test_tone.py`` on a linear response with the bench's envelope (the -80 dBc case is a
       listed expected failure)
   * - R9
     - 0.7 mA gives 25 V/us a side, not the 40 V/us first asked for.
     - minor
     - Budget restated as 25 V/us a side into 7.1 pF.
     - rows ring_all and hd3 at ss_hot

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 27 24

   * - #
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - S1
     - The trim bench chose new codes at each corner, so a die trimmed once and then heated could drift
       out of limits and still pass.
     - serious
     - Codes are chosen once per process and mismatch sample at 1.8 V and 27 C, then held for the
       confirming ring-down at the corner's own supply and temperature.
     - trim bench (``isebiq/trimbench.py``), rows f0_trim, q_trim, q_trim_mc
   * - S2
     - The start-up row timed the current to 95 % of its own final value, so a generator stuck at zero
       current passed.
     - serious
     - The supply ramps from 0 V with all nodes discharged, once fast and once slow, and the time is to
       95 % of the conducting-state current from a forced operating point; a current that never gets
       there voids the run.
     - startup bench, row startup; planted fault ``tests/faults/bias_startup_open.patch``
   * - S3
     - The output is valid in one phase only and no pin said which.
     - serious
     - p1 is high while clk is high, and bpp/bpn are valid at clk's falling edge. The benches sample B
       at the clk pin's falling edges.
     - ``isebiq/benchpost.py`` and ``tests/test_benchpost.py`` (p1 and p2 values swapped); row
       clk_polarity; the port table of the README
   * - S4
     - Phase margin was defined for one OTA, but int_lp's OTA sees a lighter load in its phase o.
     - serious
     - The ota_ac bench runs both integrators in both phases with their own capacitors and loads and
       reports the lowest margin.
     - ota_ac bench (``pm_deg``, ``cm_pm_deg``), rows pm and cm_pm
