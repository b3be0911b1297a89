Crossings of the ranges
=======================

The five sign-off corners pair slow transistors with cold, low supply and
worst-case passives, and fast ones with the opposite. The cases below cross
those pairings: slow and cold at the highest supply, fast and hot at the
lowest, and passives against transistors, with the kit's mixed corners sf and
fs. Each was run once outside CI on the whole receiver at commit a55d36e
(schematic, leaf cells netlisted from xschem) with ``tools/runbench.tcl``,
the project's own bench runner of that time, which has since been removed
in favour of ``signoff sim``.

The PRBS runs use ``bench/prbs.spice`` with the bit checker: 20 uA p-p in
FAST and 4 uA p-p in SLOW.

.. list-table::
   :header-rows: 1

   * - Case
     - MOS
     - Passives
     - Temperature
     - Supply
     - FAST errors, wake-up, eye width, eye height
     - SLOW errors, wake-up, eye width, eye height
   * - ss_cold_high
     - ss
     - wcs
     - -40 C
     - 1.32 V
     - 0, 18 ns, 0.903 UI, 128 mV
     - 0, 10 ns, 0.907 UI, 136 mV
   * - ss_cold_bcs
     - ss
     - bcs
     - -40 C
     - 1.08 V
     - 0, 26 ns, 0.905 UI, 104 mV
     - 0, 30 ns, 0.965 UI, 125 mV
   * - tt_cold_wcs
     - tt
     - wcs
     - -40 C
     - 1.08 V
     - 0, 22 ns, 0.908 UI, 127 mV
     - 0, 10 ns, 0.906 UI, 134 mV
   * - sf_cold
     - sf
     - typ
     - -40 C
     - 1.08 V
     - 0, 22 ns, 0.980 UI, 134 mV
     - 0, 10 ns, 0.968 UI, 139 mV
   * - fs_hot
     - fs
     - typ
     - 85 C
     - 1.08 V
     - 0, 22 ns, 0.967 UI, 124 mV
     - 0, 30 ns, 0.956 UI, 134 mV
   * - ff_hot_low
     - ff
     - bcs
     - 85 C
     - 1.08 V
     - 0, 30 ns, 0.945 UI, 107 mV
     - 0, 30 ns, 0.968 UI, 113 mV
   * - ff_hot_wcs
     - ff
     - wcs
     - 85 C
     - 1.32 V
     - 0, 18 ns, 0.898 UI, 121 mV
     - 0, 10 ns, 0.907 UI, 128 mV

The loop runs use ``bench/tia_loop.spice`` with the loop-gain step, at 0,
20 and 200 uA of DC input.

.. list-table::
   :header-rows: 1

   * - Case
     - FAST phase margin at 0, 20, 200 uA
     - FAST bandwidth at 0 uA
     - SLOW phase margin at 0, 20, 200 uA
     - SLOW bandwidth at 0 uA
   * - ss_cold_high
     - 72.0, 73.7, 61.0 degrees
     - 540 MHz
     - 90.2, 59.3, 67.9 degrees
     - 104 MHz
   * - ss_cold_bcs
     - 58.4, 61.6, 70.5 degrees
     - 405 MHz
     - 76.5, 54.8, 88.6 degrees
     - 134 MHz
   * - tt_cold_wcs
     - 65.8, 68.0, 68.0 degrees
     - 455 MHz
     - 86.3, 55.4, 81.7 degrees
     - 103 MHz
   * - sf_cold
     - 64.5, 66.1, 66.7 degrees
     - 473 MHz
     - 85.2, 55.3, 81.5 degrees
     - 114 MHz
   * - fs_hot
     - 71.9, 72.4, 68.5 degrees
     - 488 MHz
     - 90.0, 65.1, 85.4 degrees
     - 98 MHz
   * - ff_hot_low
     - 75.4, 75.5, 66.2 degrees
     - 535 MHz
     - 91.2, 68.9, 77.9 degrees
     - 106 MHz
   * - ff_hot_wcs
     - 84.5, 83.8, 64.6 degrees
     - 443 MHz
     - 94.1, 75.0, 70.4 degrees
     - 86 MHz

The bias runs use ``bench/bias_start.spice`` with PD released (ramp_us 0).

.. list-table::
   :header-rows: 1

   * - Case
     - Settling after PD release
     - IREP, FAST
   * - ss_cold_high
     - 60 ns
     - 8.48 uA
   * - ss_cold_bcs
     - 51 ns
     - 11.03 uA
   * - tt_cold_wcs
     - 62 ns
     - 8.45 uA
   * - sf_cold
     - 58 ns
     - 9.61 uA
   * - fs_hot
     - 77 ns
     - 9.10 uA
   * - ff_hot_low
     - 74 ns
     - 10.57 uA
   * - ff_hot_wcs
     - 84 ns
     - 8.22 uA

Every case receives without error and keeps at least 54 degrees of phase
margin, and IREP stays within 18 % of 10 uA. The first run of ss_cold_high
failed to find its operating point with reltol at 1e-4. The PRBS bench now
keeps the default reltol, and the case is kept as the row
``fast_20u_ss_cold_high``.
