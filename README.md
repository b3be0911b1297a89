# GALIA

GALIA is an optical receiver front end for IHP SG13G2. It reads an on-chip photodiode and hands NRZ bits to the digital core of a duty-cycled sensor chip. It has three ranges: SLOW receives 100 Mb/s from 4 uA p-p upwards, FAST 500 Mb/s from 20 uA p-p upwards, and TURBO 1 Gb/s from 40 uA p-p upwards, for short links with more light. It runs from 1.08 V to 1.32 V on sg13_lv devices, over -40 C to 85 C, and gives correct bits within 300 ns of power-down release.

The front end is an inverter transimpedance amplifier (TIA) with active feedback: a triode PMOS gated from the bias and an rppd set the small-signal gain, and a diode-connected NMOS compresses large inputs. The slicing threshold comes from a replica TIA, built from the same cell and fed half the range's minimum swing (2 uA SLOW, 10 uA FAST, 20 uA TURBO) from the bias. Its filtered output is the reference of the post-amplifier, so the threshold sits mid-eye and follows process, supply and temperature. A threshold at half the smallest swing stretches a large one by about half a UI, so the output buffer takes a fixed time off every one, about 0.46 ns in FAST and SLOW and 0.22 ns in TURBO at tt. A four-bit trim of the bias current, found once at test, takes out most of the corner spread that remains. Nothing is AC coupled, so no offset loop has to settle after power-down.

```
            VDD (photodiode cathode)
             |
        PD  _|_ 217 fF          +---------+    +-----+    +-----+    +--------+
   IN ------>|---+--------------| TIA     |----| PA1 |----| PA2 |----| buffer |---- DOUT
                 |  GATE (loop  | inverter|  + |     |    |     |    |        |
                 |  break point)| FB sets |  | |     |    |     |    +--------+
                                +---------+  | |     |    |     |        ^ DOUT_EN
           IREP (2/10/20 uA) -> +---------+  | |     |    |     |        |
           217 fF cap_cmim  --> | replica |--RC      |    |     |        |
                                | TIA     |  filter  |    |     |        |
                                +---------+          +----+-----+- IBPA1, IBPA2, IBBUF
     galia_bias (beta multiplier, rsil) --> IREP, IBPA1, IBPA2, IBBUF, IBVG
     galia_vgen (replica of the inverter and feedback PMOS) --> VGF, VGS, VGT
     RANGE, TURBO, PD, TRIM --> galia_ctrl --> FT, SLOW, TURB, PD_B and complements, DOUT_EN, TR
```

## Pins

| Pin | Direction | Function |
|---|---|---|
| IN | analog input | photodiode anode, the photocurrent flows into the pin |
| DOUT | output | NRZ data, high for light, low while PD is asserted |
| RANGE | input | 1 selects FAST (500 Mb/s), 0 selects SLOW (100 Mb/s) |
| TURBO | input | 1 selects TURBO (1 Gb/s) whatever RANGE is |
| PD | input | 1 powers the receiver down |
| TRIM[3:0] | input | bias trim code, binary, 8 nominal, static while the receiver runs; TRIM3 is the most significant bit |
| VDD, VSS | supply | 1.08 V to 1.32 V |

The datasheet (`doc/datasheet.md`, Using it) gives the trim procedure at test: at 27 C and 1.2 V in FAST, with 10.2 uA of DC photocurrent, search the code from the most significant bit down and keep each bit with which DOUT reads high. The same code serves SLOW and TURBO. Every row of the specification is met untrimmed, at code 8.

Choose SLOW for signals down to 4 uA p-p at up to 100 Mb/s, FAST for 500 Mb/s from 20 uA p-p, and TURBO for 1 Gb/s from 40 uA p-p. TURBO keeps the FAST feedback set on and adds its own, so its transimpedance is about a fifth of FAST's (1.4 kOhm at tt) and its threshold 20 uA. Change RANGE and TURBO with PD asserted: only the control bench around the receiver model shows a change while the receiver runs.

## Results

The core (both TIAs, the replica filter and PA1) is drawn and extracted, and every whole-receiver row runs on the extracted core with the other blocks as schematics (xschem netlists with the kit's junction areas and estimated wire loads at the level above the leaves). signoff's status reads "on the schematic" because the blocks outside the core are schematics; the core in these figures is the extracted one. The figures from before the core was drawn are in the git history (the CI run of 79710f1). The noise rows are estimates from .noise. The model_bw row compares the Verilog-A model with the transistors; its figures are in the Model section below, and the table shows it from the last CI run. Rows are those of the locked limits and of `signoff/galia.toml`; `signoff/pending` lists what is not met or not built.

The extracted column comes from the CI run of commit 62a5529 on a clean clone. The table has no schematic column this time: `make signoff-schematic` at the same commit, run by hand after CI in the same clone, lost four rows to operating points that did not converge at ss_cold on the schematic core (turbo_40u, turbo_400u, wakeup_turbo and trim_prbs; see schematic_core_op on `signoff/pending`), and a column with holes would read as figures. The schematic figures of commit 3b51ee1, before TURBO, are in the git history. The trim rows hold the code that the trim bench finds at each corner and sample; every other row runs at code 8.

<!-- results: generated by doc/tools/results.tcl, do not edit by hand -->

From `signoff run signoff/galia.toml` on the extracted core (2026-12-24 18:09 UTC, verdict OPEN, CI run of commit 62a5529 on a clean clone) at commit 62a5529.

| Name | Row | Limit | Extracted | Unit | Where | Status |
|---|---|---|---|---|---|---|
| `rx_typical` |FAST, PRBS7 at 500 Mb/s, 20 uA p-p, bit errors | at most 0  | 0  | bits  | tt fast=1 ipp=2e-05  | met extracted core |
| `fast_20u` |FAST, PRBS7 at 500 Mb/s, 20 uA p-p, bit errors at every corner | at most 0  | 0  | bits  | tt fast=1 ipp=2e-05  | met extracted core |
| `fast_20u_mismatch` |FAST, PRBS7 at 500 Mb/s, 20 uA p-p, bit errors under mismatch | at most 0  | 0  | bits  | tt fast=1 ipp=2e-05 sample 1  | met extracted core |
| `fast_200u` |FAST, PRBS7 at 500 Mb/s, 200 uA p-p, bit errors at every corner | at most 0  | 0  | bits  | tt fast=1 ipp=0.0002  | met extracted core |
| `fast_200u_mismatch` |FAST, PRBS7 at 500 Mb/s, 200 uA p-p, bit errors under mismatch | at most 0  | 0  | bits  | tt fast=1 ipp=0.0002 sample 1  | met extracted core |
| `slow_4u` |SLOW, PRBS7 at 100 Mb/s, 4 uA p-p, bit errors at every corner | at most 0  | 0  | bits  | tt fast=0 ipp=4e-06  | met extracted core |
| `slow_4u_mismatch` |SLOW, PRBS7 at 100 Mb/s, 4 uA p-p, bit errors under mismatch | at most 0  | 0  | bits  | tt fast=0 ipp=4e-06 sample 1  | met extracted core |
| `fast_noise` |FAST input-referred noise current integrated to 350 MHz, estimate from .noise | at most 500  | 53.095  | nA rms  | ff_hot fast=1  | met extracted core, estimate from .noise |
| `wakeup_fast` |FAST, PD release to the first of all following correct bits | at most 300  | 34  | ns  | ff_hot fast=1 ipp=2e-05  | met extracted core |
| `wakeup_slow` |SLOW, PD release to the first of all following correct bits | at most 300  | 30  | ns  | ss_cold fast=0 ipp=4e-06  | met extracted core |
| `tia_pm` |TIA loop phase margin at 0 and 200 uA DC input, both ranges | at least 50  | 64.1  | degrees  | ss_cold fast=1 idc=0  | met extracted core |
| `replica_pm` |replica TIA loop phase margin with its threshold current, both ranges | at least 50  | 73.24  | degrees  | ss_cold fast=1  | met extracted core |
| `bias_startup` |bias reference within 5% of its final value after PD release (ramp_us 0) or after a supply ramp (ramp_us 10) | at most 150  | 77.953  | ns  | ss_hot ramp_us=0  | met extracted core |
| `power_fast` |supply power, FAST, receiving PRBS7 | at most 6  | 2.3018  | mW  | tt fast=1 ipp=2e-05  | met extracted core |
| `pd_current` |supply current with PD asserted | at most 2  | 1.2444  | uA  | ff_hot  | met extracted core |
| `model_bw` |FAST bandwidth of the Verilog-A model against the transistors (extracted core once drawn) | at least -10, at most 10  | -4.231  | %  | ss_cold fast=1  | met model, fitted on the extracted core |
| `ctrl_bench` |self-checking bench of the control logic around the receiver model | at most 0  | 0  | checks  | tt  | met extracted core |
| `ctrl_reset` |Icarus reset test, outputs unknown while PD is asserted | at most 0  | 0  | outputs  | tt  | met extracted core |
| `ctrl_setup_slack` |worst setup slack of the routed control block, slow and fast corners | at least 0  | 0.3703  | ns  | tt  | met |
| `ctrl_hold_slack` |worst hold slack of the routed control block, slow and fast corners | at least 0  | 0.9199  | ns  | tt  | met |
| `ctrl_routed` |routing and DRC violations of the routed control block | at most 0  | 0  | violations  | tt  | met |
| `slow_noise` |SLOW input-referred noise current integrated to 70 MHz, estimate from .noise | at most 200  | 11.053  | nA rms  | ff_hot fast=0  | met extracted core (stretch), estimate from .noise |
| `fast_400u` |FAST, PRBS7 at 500 Mb/s, 400 uA p-p, bit errors at every corner | at most 0  | 0  | bits  | tt fast=1 ipp=0.0004  | met extracted core (stretch) |
| `tia_pm_sweep` |TIA loop phase margin over the DC input, both ranges | at least 50  | 63.28  | degrees  | ss_cold fast=1 idc=5e-05  | met extracted core |
| `model_prbs` |FAST, PRBS7 errors of the receiver model at 20 uA p-p with the .noise spectrum injected | at most 0  | 0  | bits  | tt fast=1 ipp=2e-05  | met model, fitted on the extracted core |
| `model_prbs_slow` |SLOW, PRBS7 errors of the receiver model at 4 uA p-p with the .noise spectrum injected | at most 0  | 0  | bits  | tt fast=0 ipp=4e-06  | met model, fitted on the extracted core |
| `model_bw_turbo` |TURBO bandwidth of the Verilog-A model against the transistors | at least -10, at most 10  | 3.918  | %  | ff_hot fast=1 turbo=1  | met model, fitted on the extracted core |
| `tia_bw_fast` |FAST closed-loop -3 dB bandwidth of the TIA with the photodiode, 0 to 20 uA DC input | at least 350  | 379.06  | MHz  | ss_hot fast=1 idc=0  | met extracted core |
| `tia_bw_slow` |SLOW closed-loop -3 dB bandwidth of the TIA with the photodiode, 0 to 4 uA DC input | at least 70  | 72.76  | MHz  | ss_hot fast=0 idc=4e-06  | met extracted core |
| `threshold_fast` |FAST input current at which the TIA output crosses the reference, 10 uA plus or minus 20 % | at least 8, at most 12  | 8.2347  | uA  | ss_hot fast=1  | met extracted core |
| `threshold_slow` |SLOW input current at which the TIA output crosses the reference, 2 uA plus or minus 20 % | at least 1.6, at most 2.4  | 1.6436  | uA  | ss_hot fast=0  | met extracted core |
| `extracted_core_prbs` |FAST, PRBS7 at 500 Mb/s, 20 uA p-p, bit errors at every corner, with the extracted core | at most 0  | 0  | bits  | tt fast=1 ipp=2e-05  | met extracted core |
| `fast_20u_ss_cold_high` |FAST, PRBS7 at 500 Mb/s, 20 uA p-p, bit errors, ss at -40 C and 1.32 V | at most 0  | 0  | bits  | ss_cold fast=1 ipp=2e-05 vdd=1.32  | met extracted core |
| `trim_fast` |FAST threshold with the code that the trim search finds, 10 uA plus or minus 10 % | at least 9, at most 11  | 9.65  | uA  | ss_cold  | met extracted core |
| `trim_fast_mismatch` |FAST threshold with the searched code under mismatch, 10 uA plus or minus 10 % | at least 9, at most 11  | 10.19  | uA  | tt sample 10  | met extracted core |
| `trim_slow` |SLOW threshold with the code searched in FAST, 2 uA plus or minus 10 % | at least 1.8, at most 2.2  | 1.93  | uA  | ss_cold  | met extracted core |
| `trim_slow_mismatch` |SLOW threshold with the code searched in FAST under mismatch, 2 uA plus or minus 10 % | at least 1.8, at most 2.2  | 1.918  | uA  | tt sample 13  | met extracted core |
| `trim_prbs` |FAST, PRBS7 at 500 Mb/s, 20 uA p-p, bit errors with the searched trim code | at most 0  | 0  | bits  | tt fast=1 ipp=2e-05  | met extracted core |
| `turbo_40u` |TURBO, PRBS7 at 1 Gb/s, 40 uA p-p, bit errors at every corner | at most 0  | 0  | bits  | tt fast=1 ipp=4e-05 turbo=1  | met extracted core |
| `turbo_40u_mismatch` |TURBO, PRBS7 at 1 Gb/s, 40 uA p-p, bit errors under mismatch | at most 0  | 0  | bits  | tt fast=1 ipp=4e-05 turbo=1 sample 1  | met extracted core |
| `turbo_400u` |TURBO, PRBS7 at 1 Gb/s, 400 uA p-p, bit errors at every corner | at most 0  | 0  | bits  | tt fast=1 ipp=0.0004 turbo=1  | met extracted core |
| `wakeup_turbo` |TURBO, PD release to the first of all following correct bits | at most 300  | 41  | ns  | ff_hot fast=1 ipp=4e-05 turbo=1  | met extracted core |
| `power_turbo` |supply power, TURBO, receiving PRBS7 | at most 6  | 2.6427  | mW  | tt fast=1 ipp=4e-05 turbo=1  | met extracted core |
| `tia_pm_turbo` |TURBO TIA loop phase margin at 0, 20, 40 and 400 uA DC input | at least 50  | 58.33  | degrees  | ss_cold fast=1 idc=0 turbo=1  | met extracted core |
| `replica_pm_turbo` |TURBO replica TIA loop phase margin with its threshold current | at least 50  | 62.86  | degrees  | ss_cold fast=1 turbo=1  | met extracted core |
| `tia_bw_turbo` |TURBO closed-loop -3 dB bandwidth of the TIA with the photodiode, 0 to 40 uA DC input | at least 700  | 865.78  | MHz  | ss_cold fast=1 idc=0 turbo=1  | met extracted core |
| `turbo_noise` |TURBO input-referred noise current integrated to 700 MHz, estimate from .noise | at most 1000  | 202.51  | nA rms  | ff_hot fast=1 turbo=1  | met extracted core, estimate from .noise |
| `threshold_turbo` |TURBO input current at which the TIA output crosses the reference, 20 uA plus or minus 20 %, untrimmed | at least 16, at most 24  | 16.47  | uA  | ss_hot fast=1 turbo=1  | met extracted core |
| `trim_turbo` |TURBO threshold with the code searched in FAST, 20 uA plus or minus 10 % | at least 18, at most 22  | 21.14  | uA  | ff_hot  | met extracted core |

From `signoff run signoff/galia_core.toml` (2026-12-24 17:46 UTC, verdict PASS, CI run of commit 62a5529 on a clean clone, commit 62a5529): drc pass, lvs pass, pex pass, spec pass, core area 6260 um2 against a budget of 10,000 um2.

| Name | Row | Limit | Extracted | Unit | Where | Status |
|---|---|---|---|---|---|---|
| `core_tia_pm` |TIA loop phase margin of the extracted core at 0 and 200 uA DC input, both ranges | at least 50  | 64.1  | degrees  | ss_cold fast=1 idc=0  | met |

Wiring capacitance of Magic's extraction (`build/magic/galia_core.spice`), each net's capacitance to every other net and the substrate, extracted:

| Net or pair | Extracted | Budget |
|---|---|---|
| OUT, the TIA output | 17.3 fF | 15 fF |
| IN and GATE together | 20.0 fF | 10 fF |
| replica output | 18.1 fF | 15 fF |
| REF | 10.3 fF | 15 fF |
| OUTP | 6.7 fF | 10 fF |
| OUTN | 6.9 fF | 10 fF |
| coupling from IN and GATE to OUT | 2.2 fF | 1 fF |
| coupling from RIN and RGATE to the replica output | 2.2 fF | 1 fF |

<!-- end of results -->

## Datasheet

The user guide with pins, operating conditions, the results of each source (extracted, schematic, model) and the noise-limited sensitivity is `doc/datasheet.md`. `make datasheet` rewrites it from `doc/datasheet.src.md` and the latest runs in `build/signoff/` (the whole receiver in `build/signoff/galia`, the schematic core in `build/signoff/galia-schematic` if you made one). Name the run that it reads with `DATASHEET_RUN="CI run of commit X"`, or the generator names it from the commit recorded beside the run (see Using it). It sets an extracted and a schematic run side by side only when both come from one commit, and it names every file by its path inside the project, never by an absolute path. It also runs the TIA's operating point at every corner for the hand noise model (`make datasheet-operating`, `signoff sim` of the tia_op bench on the schematic core, a few seconds each). `make datasheet-plots` makes the plots in `doc/` from their own runs at tt on the extracted core, names the commit of the tree in every caption, refuses a tree whose changes are not all committed, and needs gnuplot (Debian package gnuplot-nox). CI runs `make datasheet` on its own run, to check the generator, but not the plots.

## Using it

You need the IHP SG13G2 kit under `PDK_ROOT` (default `/opt/pdk`), ngspice, OpenVAF, xschem, Magic, netgen, KLayout, Icarus Verilog, Yosys, OpenROAD and OpenROAD-flow-scripts under `FLOW_HOME` (default `/opt/orfs/flow`), Tcl 8.6 and GNU make. The project also needs `signoff`, the sign-off command installed on the design machines. It judges every row of the specification at every corner. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on `signoff/pending`.

| Command | Does |
|---|---|
| `make sim` | runs the whole receiver on PRBS7 through `signoff sim` of the prbs bench and prints errors, wake-up time, eye width and height, and supply power. `RANGE=fast` or `slow`, `CORNER=tt`, `ss` or `ff` (or a corner's name, such as `ss_hot`), `TEMP` and `VDD` choose the case (FAST at the typical corner by default), `IPP` the peak-to-peak current |
| `make noise RANGE=slow` | integrates the input-referred noise current from .noise through `signoff sim` of the noise bench, to 350 MHz (FAST) or 70 MHz (SLOW) |
| `make trim-ends` | runs every bench of the locked rows at trim codes 0 and 15, at ss_cold and ff_hot, into `build/trim-ends/` (recorded in `doc/trim_ends.rst`) |
| `make test` | compiles the model, then runs the tests of the bit checker, the noise integrator, the loop-gain step and the frequency-response helpers that it shares with the model fit, the model fit and the model, the model PRBS checker, the noise current generator, the control bench plan, the routed-netlist converter, the hand noise model, the datasheet generator, the README results generator and the run records |
| `make ctrl` | runs the control logic through the stock ORFS flow into `build/flow/` and prints its violations and worst slacks, then writes the routed netlist as SPICE (`build/ctrl/galia_ctrl.spice`) |
| `make stimulus` | rewrites the PRBS7 stimulus in `spice/` from `tools/prbs.tcl` |
| `make layout` | draws the core in Magic from `layout/galia_core.tcl` into `build/layout/` |
| `make extract` | has signoff match the drawn core against its netlist and extract its capacitance (`build/magic/`), then writes the netlist that both configurations simulate (`build/extracted/galia_core.spice`) |
| `make layout-plot` | redraws `doc/galia_core_layout.png` from the GDS |
| `make datasheet` | rewrites `doc/datasheet.md` from the runs in `build/signoff/` |
| `make datasheet-plots` | reruns the datasheet's plots at tt and rewrites them in `doc/` |
| `make signoff-schematic` | runs every spec row on the schematic core into `build/signoff/galia-schematic` and records the commit beside it (about 15 minutes on 8 cores) |

Runs go to `build/`. `make sim` and `make noise` build the leaf netlists first, run without mismatch samples on the corner's process and passives at the TEMP and VDD you give, and say which core they simulate: the extracted core once `make extract` has run, else the schematic core, which `SCHEMATIC=1` also selects. After `make netlists layout extract`, `signoff run signoff/galia.toml` judges every row of the whole receiver on the extracted core, `signoff run signoff/galia_core.toml` judges the drawn core alone (DRC, LVS, extraction and its phase margin). `make signoff-schematic` runs the same rows on the schematic core (`signoff run -D core_layout= -D core_netlist= --only spec --out build/signoff/galia-schematic signoff/galia.toml`), where the datasheet and `doc/tools/results.tcl -schematic` look for it. `tclsh doc/tools/results.tcl` rewrites the results tables above from the runs in `build/signoff/`.

signoff keeps no record of the commit that a run was made at, so the project writes one beside the run, in the file `commit` of its folder. `tclsh tools/provenance.tcl record FOLDER` writes it right after a run. It refuses a tree whose changes are not all committed, and it checks that every committed input listed in the run's report is still the file that the run read. `make signoff-schematic` does this for its run. `doc/tools/results.tcl` and `doc/tools/datasheet.tcl` read these records, or a commit given with `-extracted-commit`, `-schematic-commit` or `-core-commit`, and fail when the runs that they combine come from different commits, unless you give `-allow-mixed-commits 1`. The tables then say so. CI runs `.ci/run`, which builds every netlist from source, compiles the model, draws and extracts the core, checks the generated stimulus, runs `make test`, runs signoff on both configurations, builds the datasheet from that run, and prints `signoff/pending`. The schematic-core run is not in CI, to keep CI within 30 minutes on 8 cores; its column of the results comes from the run that the table names.

## Design

Leaf cells are xschem schematics in `xschem/`, each device with the reason for its size beside it, except galia_ctrl, which is the routed netlist of `rtl/galia_ctrl.sv` (see Control logic). `galia_core` and `galia_rx` are SPICE in `spice/`.

| Cell | Contents | Ports |
|---|---|---|
| galia_tia | inverter with a PD footer, SLOW, FAST and TURBO feedback sets, set switches, PD clamp of GATE to VDD | IN GATE OUT VGF VGS VGT FT FT_B SLOW SLOW_B TURB PD_B VDD VSS |
| galia_rcf | replica filter (rppd, cap_cmim, about 10 ns) and the 217 fF cap_cmim that loads the replica input | A Y RIN VSS |
| galia_vgen | VGF, VGS and VGT generator, a quarter-size inverter replica with diode PMOS units of the feedback devices | IBVG VGF VGS VGT PD_B VDD VSS |
| galia_pa | resistively loaded NMOS pair, tail mirrored from IBN, SLOW load switched in, TURBO load switched in parallel | INP INN OUTP OUTN IBN FT_B TURB_B VDD VSS TAIL |
| galia_buf | differential to single-ended stage, NAND with EN, skewed stage that delays the start of every one (about 0.46 ns in FAST and SLOW and 0.22 ns in TURBO at tt), restoring and output inverters | INP INN DOUT EN TURB IBN VDD VSS |
| galia_bias | beta multiplier on rsil with binary trim units, start-up and PD, range-switched PMOS outputs | PD PD_B FT FT_B TURB TURB_B TR3 TR2 TR1 TR0 IBVG IREP IBPA1 IBPA2 IBBUF VDD VSS |
| galia_ctrl | decode of RANGE, TURBO, PD and TRIM, `rtl/galia_ctrl.sv` routed by the stock ORFS flow (25 kit cells) | PD RANGE TURBO TRIM3 TRIM2 TRIM1 TRIM0 PD_B FT FT_B SLOW SLOW_B TURB TURB_B DOUT_EN TR3 TR2 TR1 TR0 VDD VSS |
| galia_core | TIA, replica TIA, galia_rcf, PA1, drawn in `layout/galia_core.tcl` | IN GATE RGATE RIN OUTP OUTN VGF VGS VGT IBPA1 FT FT_B SLOW SLOW_B TURB TURB_B PD_B VDD VSS |
| galia_rx_open | the whole receiver with both TIA loops open, for the loop benches | IN GATE RIN RGATE DOUT RANGE TURBO PD TRIM3 TRIM2 TRIM1 TRIM0 VDD VSS |
| galia_rx | galia_rx_open with IN joined to GATE and RIN to RGATE | IN DOUT RANGE TURBO PD TRIM3 TRIM2 TRIM1 TRIM0 VDD VSS |

The design's own decisions about the cells:

- The VGF, VGS and VGT generator is its own leaf cell, galia_vgen, fed by IBVG from galia_bias. It replicates the TIA inverter and the feedback PMOS, so it is designed and sized with the TIA.
- galia_core has no IREP port. The threshold current enters at RIN, which is already a port, and galia_rx_open joins IREP to RIN, so one net never carries two port names.
- In power-down GATE and RGATE are pulled to VDD. OUT then follows IN to VDD through the SLOW rppd, no well of a feedback PMOS is forward-biased, and the footer alone cuts the inverter's path.
- galia_buf has a TURB input, which the architecture's port list does not give it. The fixed threshold stretches a large one by about half a UI at DOUT, and the buffer takes a fixed time off every one, twice as long in FAST and SLOW as in TURBO; TURB switches the extra capacitor of that delay (GALIA design failures, Large ones stretched past half a UI). The cost is eye width at small inputs: DOUT's eye at 20 uA in FAST and 40 uA in TURBO is 0.72 UI to 0.76 UI wide at the slow and fast corners, against about 0.90 UI without the delay.
- galia_tia has no PD port and galia_pa no FT port, since nothing inside used them. The TIA's power-down devices take PD_B, and the post-amplifier's load switches take FT_B and TURB_B. galia_pa brings its tail node out on TAIL, which only the level bench reads.
- The TURBO set (a 3 um rppd, its series switch and a triode PMOS on VGT) works in parallel with the FAST set, which stays on in TURBO. The FAST set then carries part of the TURBO feedback and its diode clamps both ranges, so the TURBO set is small and loads IN little in FAST. The TIA inverter's NMOS is 20 um, which TURBO needs at ss_cold.
- galia_ctrl has no FAST line. Every block that FAST would drive is on in TURBO too, so FT (FAST or TURBO) drives it, and TR[3:0] has no complements, because the trim switches are NMOS whose source and drain stay within 60 mV of VSS.

The control decode is FT = not PD and (RANGE or TURBO), SLOW = not PD and not RANGE and not TURBO, TURB = not PD and TURBO, PD_B = DOUT_EN = not PD and TR = TRIM and not PD, so every feedback set and every trim switch is off in power-down apart from the SLOW rppd. The flow buffers the outputs only, because the inputs come from standard cells.

| Bias output | SLOW | FAST | TURBO | Into |
|---|---|---|---|---|
| IREP | 2 uA | 10 uA | 20 uA | RIN, the replica input |
| IBPA1, IBPA2 | 5 uA | 20 uA | 31 uA | a diode NMOS in galia_pa, mirrored 14 times to the tail |
| IBBUF | 20 uA | 20 uA | 20 uA | a diode NMOS in galia_buf |
| IBVG | 10 uA | 10 uA | 10 uA | a diode NMOS in galia_vgen |

These are the currents at code 8. Every one of them follows the trim code, and so do VGF, VGS and VGT. In TURBO galia_pa switches a 4.9 kOhm load with a 5 um PMOS in parallel with its FAST load, about 1.9 kOhm in all, so its pole stays above 1 GHz with the 434 uA tail.

### Bias trim

The beta multiplier's current is the PTAT voltage of its 1:8 pair over its rsil, so the trim changes the resistor. Six 112.5 um segments stay fixed, and 15 identical units of 31.2 um (446 Ohm each, 3.57 % of the resistance at code 8) follow them to VSS in series groups of 1, 2, 4 and 8. A 40 um NMOS switch of minimum length shorts each group when its TR line is high. Seven units equal the two segments that they replace, so code 8 keeps the untrimmed resistance, and the FAST threshold at tt moved from 9.758 uA to 9.745 uA with the trim in place (levels bench, extracted core). The whole string sits between VSS and about 60 mV, so the switches have the full gate drive, and at ss_cold their on-resistance is about 19 Ohm, 4 % of a unit.

The current goes as the inverse of the resistance, so a step moves the FAST threshold by 2.8 % at the low codes and by 4.8 % at the high ones, and the span is -23 % (7.52 uA, code 0) to +35 % (13.11 uA, code 15) of its value at code 8 (levels bench at tt over every code, extracted core, commit ffaf53c). The bias starts at both end codes, and every bench of the locked rows runs there at ss_cold and ff_hot (`make trim-ends`, recorded in `doc/trim_ends.rst`).

The trim bench (`bench/trim.spice`, with the search in `bench/trim_search.inc`) does what a production test does, in one deck that keeps its mismatch sample: at the corner's process it searches the code at 27 C and 1.2 V in FAST with 10.2 uA of DC photocurrent, 10 uA raised by half a step so that the code found is the nearest one, then measures the FAST and SLOW thresholds with that code at the corner's own temperature and supply, where DOUT changes state. It prints the code, both thresholds, PA1's tail node at 0 uA and at the FAST threshold, and the lowest voltage on the bias resistor during the search, which shows that every operating point found the bias running. `bench/trim_prbs.spice` runs the same search and then FAST PRBS7 at 20 uA p-p with the code found.

| Corner | Code found | FAST threshold | SLOW threshold | PA1 tail at the FAST threshold |
|---|---|---|---|---|
| tt | 9 | 10.17 uA | 2.026 uA | 147.6 mV |
| ss_cold | 12 | 9.63 uA | 1.930 uA | 36.3 mV |
| ss_hot | 12 | 9.67 uA | 1.930 uA | 92.3 mV |
| ff_cold | 4 | 10.23 uA | 2.035 uA | 218.7 mV |
| ff_hot | 4 | 9.81 uA | 1.938 uA | 308.1 mV |

The thresholds are the DC input currents at which DOUT changes state, in steps of 0.02 uA (FAST) and 0.004 uA (SLOW), so the offsets of PA1, PA2 and the buffer count as they do in the search. These come from `signoff sim signoff/galia.toml trim` at every corner at commit 0579878 (extracted core). Over 20 mismatch samples at tt the search finds codes 7 to 10 and the trimmed FAST threshold lies between 9.85 uA and 10.19 uA, while the TIA output crosses the reference anywhere from 9.22 uA to 10.38 uA (fast_out_ua); the difference is mostly PA1's offset. the results table holds the CI run's figures and the mismatch rows.

The kit's MOS model computes as, ad, ps and pd from w and ng when the netlist leaves them at zero, as the xschem symbols do, so every schematic simulation carries junction capacitance. A 16 um NMOS gets about 3 fF of drain junction that way.

### Layout

The core is drawn by `layout/galia_core.tcl`, one Magic script that places the kit's own device generators at fixed coordinates and draws every wire itself. `make layout` writes `build/layout/galia_core.mag` and `.gds`, and `make extract` has signoff match the layout against `build/xschem/galia_core.spice` (the core with its leaf cells) and extract its capacitance.

![Core layout](doc/galia_core_layout.png)

The picture comes from `make layout-plot` (KLayout's Python module draws the GDS). From the bottom, PA1 lies turned under the inverter rows with the replica filter to its right. Above the rows are the row of FAST and TURBO series switches, the resistor array and the feedback devices, the TIA's at the array's IN end and the replica's next above them, one cell drawn once and placed twice. The replica input capacitor and the metal4 columns of the control and supply lines are on the left, with their ports at the top. OUT and the replica output reach the feedback devices over the last strips of their own SLOW chains, and GATE reaches its port beside IN over the TIA's first SLOW strip.

| Region | Contents | Matching |
|---|---|---|
| Inverter rows | footers, NMOS and PMOS of the TIA and the replica | one column for each unit of four fingers, TIA and replica columns alternated in every row, a dummy column at each end |
| Feedback sets | the three triode PMOS in one well tied to IN (RIN), the FAST and SLOW diode NMOS, the gate switches | one cell placed twice, same orientation |
| Series switches | FAST and TURBO switches of both TIAs under the array's lower heads | TIA and replica pairs side by side, same orientation |
| Resistor array | FAST rppd (one strip), TURBO rppd (one strip) and SLOW rppd (five strips in series) of both TIAs | TIA and replica strips alternated, a dummy strip at each end |
| PA1 | input pair, tail mirror and diode, load rppd, load switches, cross caps | pair common-centroid (dummy, A, B, B, A, dummy), loads interleaved |
| Replica filter | its rppd under the 296 fF cap, and the 217 fF replica input cap | no IN or OUT wire over them |

Each inverter column lifts its drains to metal3 where their short contacts sit and joins NMOS and PMOS with a metal4 riser, and the replica's two risers meet on a metal5 line above the rows. The inverter, the diode NMOS, the series switches and PA1's pair have contacts over a fifth of each finger, which cuts their strip-to-strip coupling about ten times. Every port is labelled on metal in the top cell, and so are the probed inner nets out, rout, ref and pa1_tail, as labels that are not ports.

Two things about the kit's flow are handled in the script and in `make extract`:

- Magic writes no EXTBlock layer over an rppd, and without it the kit's rules see no resistor. Each rppd cell carries its EXTBlock as a mask hint, which Magic writes into the GDS.
- The extracted devices keep the kit's `pre_layout=1`. It adds the gate overlap and contact-to-gate capacitance that Magic does not extract in this kit, about 10 fF in C_F, and signoff's extraction sets `pre_layout=0`. `layout/tools/overlap.tcl` sets it back (`build/extracted/galia_core_unmerged.spice`).

Magic writes every finger as a device of its own, 166 MOS against the 56 of the schematic. `layout/tools/merge.tcl`, the last step of `make extract`, writes the netlist that both configurations simulate (`build/extracted/galia_core.spice`) with 56. Copies of one kit model with the same sizes, gate and bulk, between the same two nets in either order, become one instance with m set to their number and their ad, as, pd and ps averaged, where the drain side of a swapped copy takes its as. That turns 120 copies into 20 instances. The step drops the 10 dummies whose four terminals all sit on one rail, which are the end columns of the inverter rows and the outer devices of PA1's pair. A dummy with a terminal on a signal net loads that net, so it would stay. The step prints these counts and stops on any line that it cannot read. LVS stays on Magic's own extraction, and `signoff sim` matches the merged netlist against the schematic too.

Without mismatch the merged netlist gives the same figures as the unmerged one. The table comes from `signoff sim signoff/galia.toml tia_loop --corner ss_cold --at fast=1 --at idc=0` and `signoff sim signoff/galia.toml prbs --corner tt --at fast=1 --at ipp=20e-6` with `--samples 0` and then `--samples 2`, on the sources of the commit that adds the merge step (as `tools/merge.tcl`, now `layout/tools/merge.tcl`), with `-D core_netlist=build/extracted/galia_core_unmerged.spice` for the unmerged column (extracted figures).

| Run | Figure | Unmerged | Merged |
|---|---|---|---|
| tia_loop, ss_cold, FAST, idc 0 | pm_deg | 58.39 | 58.39 |
| | ugf_mhz | 234.21 | 234.21 |
| | t0_db | 29.969 | 29.969 |
| | bw_mhz | 360.11 | 360.11 |
| | zt_kohm | 7.96 | 7.96 |
| prbs, tt, FAST, 20 uA p-p | errors | 0 | 0 |
| | wake_ns | 18 | 18 |
| | eye_width_ui | 0.994 | 0.994 |
| | eye_height_mv | 137.53 | 137.53 |
| | latency_ui | 1.16 | 1.16 |
| | recovery_ui | 0.327 | 0.327 |
| | onset_ui | 0.322 | 0.322 |
| | power_mw | 1.9264 | 1.9264 |
| | supply_current (A) | -0.0016053 | -0.0016053 |
| prbs, tt, FAST, 20 uA p-p, mismatch sample 1 | errors | 0 | 0 |
| | wake_ns | 18 | 18 |
| | eye_width_ui | 0.972 | 0.982 |
| | eye_height_mv | 139.51 | 135.28 |
| | latency_ui | 1.16 | 1.16 |
| | recovery_ui | 0.322 | 0.329 |
| | onset_ui | 0.324 | 0.319 |
| | power_mw | 1.9044 | 1.9290 |
| | supply_current (A) | -0.0015870 | -0.0016075 |

The prbs run at tt printed the same figures in both for its point at 1.32 V too, and so did the prbs run at ss_cold that the CPU times in Verification come from. A mismatch sample differs, because the merged netlist draws once for each instance instead of once for each copy, so the same seed gives other draws to every device. Sample 2 had no errors in either, with eye_height_mv 139.89 unmerged and 138.15 merged.

The kit's mismatch (`sg13g2_moslv_mod_mismatch.lib`, with the values in `sg13g2_moslv_mismatch.lib`) draws the threshold and mobility of an instance as `delvto='agauss(0, sg13g2_lv_nmos_delvto_mm/sqrt(m*l*w*1e12), ...)'` and `factuo='agauss(1, sg13g2_lv_nmos_factuo_mm/sqrt(m*l*w*1e12), ...)'`, and the PMOS from the sg13g2_lv_pmos parameters in the same way. Those scale with m as the mean of m separate copies does. Its width and length draws, `w='agauss(w, sg13g2_lv_nmos_dw_mm, ...)'` and `l='agauss(l, sg13g2_lv_nmos_dl_mm, ...)'`, do not scale with m, so the m copies of a merged instance share one width and one length draw. Their width and length mismatch is then sqrt(m) times that of separate copies, which errs on the pessimistic side (2 nm of length on the 0.13 um footers is 1.5 %).

### Power-down leakage

The limit is 2 uA at ff_hot. The table shares it out by block, from block benches at ff_hot (schematic; the galia_bias and galia_ctrl rows from a transient of the two blocks with PD asserted at commit 9257773, the other rows from earlier commits and not rerun since the TURBO devices were added; the powerdown bench below counts them). The powerdown bench gives the whole receiver's figure in the results table.

| Block | Leakage at ff_hot | Main path |
|---|---|---|
| TIA and replica footers | 0.20 uA | each 48 um footer, a single off device with the whole supply across it |
| galia_vgen | 0.035 uA | its footer under the quarter-size inverter |
| galia_bias | 0.062 uA | the core branch through MC2 and MN2, and the distribution diode; the TURBO fingers and their gate lines are parked at VDD and add nothing measurable |
| PA1 and PA2 | 0.16 uA | the stacked tail mirrors |
| galia_buf | 0.11 uA | the tail and the clamped mirror; measured before the skewed stage was added. In power-down DOUT_B is high, so S is low and SB high, and the off devices with the supply across them (MS1 2 um, MR2 1 um, MT2 0.5 um) add about 10 nA by the figure below (estimate, not rerun) |
| galia_ctrl, routed | 0.38 uA | the eight sg13g2_buf_8 on the range and enable outputs; the trim outputs keep sg13g2_buf_1 |
| trim switches | none to speak of | open in power-down, with no voltage across the resistor string |

A minimum-length NMOS leaks 2.3 nA to 3.7 nA per um at ff_hot with 1.32 V across it in this kit, and a 1 um long one about 23 nA per um, so the long devices are the leaky ones.

## Control logic

`rtl/galia_ctrl.sv` is the decode of RANGE, TURBO, PD and the trim code TRIM[3:0]. TURBO overrides RANGE.

| Output | Logic |
|---|---|
| FT | (RANGE or TURBO) and not PD, which is FAST or TURBO |
| SLOW | not RANGE and not TURBO and not PD |
| TURB | TURBO and not PD |
| FT_B, SLOW_B, TURB_B | not FT, not SLOW, not TURB |
| PD_B | not PD |
| DOUT_EN | not PD |
| TR[3:0] | TRIM[3:0] while PD is low, 0 while PD is high |

It is combinational, so every feedback set and every trim switch is off in power-down, and no output depends on RANGE, TURBO or TRIM while PD is asserted. FT drives the FAST feedback set, the post-amplifier's load switches and the bias fingers that FAST and TURBO share, and TURB adds the TURBO set, IREP and tail current on top, so that TURBO never leaves SLOW's series load in place. DOUT_EN is not PD, so DOUT is enabled in every range. Each TR line gates one NMOS switch of galia_bias that shorts a binary group of the beta multiplier's rsil units. The switches sit within 60 mV of VSS, so the TR lines have no complements.

`make ctrl` runs it through the stock OpenROAD flow (OpenROAD-flow-scripts, platform ihp-sg13g2) with the configuration in `flow/`, into `build/flow/`, and `flow/run.tcl` prints the figures. The SDC puts a virtual clock of 2 ns on the paths, with 0.4 ns of input and of output delay, a kit sg13g2_buf_1 driving each input, 0.2 pF on each of the eight range, power-down and enable outputs (about the footer and switch gates on PD_B, the heaviest) and 0.02 pF on each TR line (four switch gates and their wire, about 20 fF). With 0.2 pF the flow would put an sg13g2_buf_8 on each TR line, which leaks about 37 nA at ff_hot in power-down, and with 0.02 pF it puts an sg13g2_buf_1 there. The flow repairs both Liberty corners (CORNERS = slow fast), lays tracks on the cells' grid, and fills with fill cells alone. The stock power ring needs a core of about 100 um, so the die is 140 um square for 32 cells. Synthesis gives 12, and the flow adds an input buffer on each of the seven inputs, an sg13g2_buf_8 on each range and enable output but FT_B, which gets an sg13g2_buf_16, an sg13g2_buf_1 on each TR line and one more sg13g2_buf_1 on the buffered PD net. `flow/tools/ctrl_spice.tcl` then writes the routed netlist (`6_final.v`) as SPICE of the kit's cells in `build/ctrl/galia_ctrl.spice`, with the pin order of the kit's `sg13g2_stdcell.spice`. Each bit of a port bus becomes a port of its own, so TRIM[3] is the node TRIM3, in either bit order of the declaration. That file, not a hand copy, is the galia_ctrl that galia_rx instances in both configurations, and `make netlists` builds it. The converter's test reads `tests/cases/ctrl_routed.v`, the `6_final.v` of `make ctrl` at commit 1b9b5e5 with a title line added.

Two command benches of `signoff/galia.toml` judge it at tt alone (no_corners). The second step of ctrl_sim is the self-checking bench of the plan. The RTL runs in Icarus inside ngspice through d_cosim (`bench/galia_ctrl_cosim.sv` gives it the input vector PD, RANGE, TURBO, TRIM[3:0] and the output vector FT, FT_B, SLOW, SLOW_B, TURB, TURB_B, PD_B, DOUT_EN, TR[3:0], with the default bridges of 1 ns), around the Verilog-A receiver model with its parameters fitted from the block benches at tt (`model/tools/model_fit.tcl`). FT drives the model's FAST input, TURB its TURBO input and DOUT_EN its EN input. `flow/tools/ctrl_bench.tcl` writes the stimulus, PRBS7 at the selected range's rate and swing (TURBO 40 uA p-p at 1 Gb/s, FAST 20 uA p-p at 500 Mb/s, SLOW 4 uA p-p at 100 Mb/s), restarted at each step of PD or of the selected range, and judges DOUT, sliced from the model's output, and the four TR lines.

Its 30 steps take each of the 24 transitions of PD, RANGE and TURBO once, with the other two inputs at each of their levels, and TRIM through the codes 8, 0, 15, 10 and 6. Codes 0, 8 and 15 each receive in every range, and codes 10 and 6 make every pair of TR lines differ at least once, so two swapped lines fail. TRIM moves alone while the receiver runs in SLOW, TURBO and FAST, and together with RANGE or TURBO both in power-down and while the receiver runs. Every step is followed by one DOUT check and one TR check until the next step.

| Check | Fails if |
|---|---|
| DOUT after PD rises, or RANGE or TURBO moves under it | DOUT rises above VDD/2 from 10 ns on |
| DOUT after PD falls, or a move of RANGE or TURBO changes the range with the receiver on | any bit is wrong from 300 ns on, the delay found by the checker |
| DOUT after TRIM alone moves, or RANGE moves under TURBO, with the receiver on | any bit is wrong from the step on |
| TR3 to TR0 after every step | a line crosses VDD/2 or sits on the wrong side of it from 10 ns on, against TRIM while PD is low and 0 while PD is high |

The checker tries delays from 0 to 5 UI in steps of 0.1 UI and keeps the one with the fewest errors. The model has no trim input, so its threshold does not follow the code. The bench checks DOUT's bits and the TR lines at each code, not the shift of the threshold that the code makes in the receiver. The model reads FT, TURB and DOUT_EN alone, and its TURBO input selects the TURBO set whatever its FAST input is, so a slip in FT_B, SLOW, SLOW_B or TURB_B, or in FT while TURBO is asserted, does not reach DOUT in this bench. A record that lacks DOUT or a TR line, or ends before the last check, fails the bench.

| Bench | Does | Prints |
|---|---|---|
| ctrl_sim (`flow/tools/ctrl_sim.tcl`) | the reset test `bench/galia_ctrl_reset_tb.sv` in Icarus. PD is held asserted from time 0 while RANGE starts undriven, then goes unknown, 0, 1, unknown and undriven again. At each of these TURBO goes through the same six states, and at each of those TRIM goes undriven, unknown, 0, 8, 15 and 1x0z, 216 steps in all. Every output must be known and at its power-down level, TR 0. It runs on the RTL and on the galia_ctrl that the receiver simulates (from `$SIGNOFF_NETLIST`, turned back into Verilog over the kit's cell models, with TRIM3 to TRIM0 and TR3 to TR0 gathered into the buses of the RTL). Then the bench around the receiver model (`bench/ctrl_cosim.spice`), 30 DOUT checks and 30 TR checks | unknown_outputs, powerdown_errors, failures, checks |
| ctrl_flow (`flow/run.tcl`) | the whole flow in the run's own folder, then checks that the receiver's galia_ctrl is the netlist it routed | violations, density_violations, setup_slack_ns, hold_slack_ns |

violations adds the detailed router's DRC violations, the nets that break the antenna rule after routing, and the markers of the KLayout DRC of the final GDS (`make drc`, the platform's sg13g2_minimal deck). The same deck's chip-level density and coverage rules (global, or any 800 um square) give 12 markers on this mostly empty die, where the flow's fill reaches about 20% of metal against a 35% minimum. They judge a chip after its fill, so they are printed apart as density_violations and listed on `signoff/pending` (ctrl_density). The slacks are the worst over the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners, each timed alone in OpenROAD on `6_final.odb` with the flow's extracted `6_final.spef` and a derate of 0.95 early and 1.05 late.

From `make ctrl` and `signoff sim signoff/galia.toml ctrl_flow ctrl_sim --schematic` at commit 623de75, in a clean clone. The flow figures are the same from both. The bench runs around the model fitted on the schematic core (model figures), because the drawn core does not match the core's schematic with TURBO yet.

| Figure | Value | Row |
|---|---|---|
| violations | 0 (router 0, antenna 0, KLayout 0) | ctrl_routed, at most 0 |
| density_violations | 12 | pending |
| setup_slack_ns | 0.279 (slow; fast 0.805) | ctrl_setup_slack, at least 0 |
| hold_slack_ns | 0.956 (fast; slow 1.169) | ctrl_hold_slack, at least 0 |
| cells | 32, the TR lines driven by sg13g2_buf_1 (output14 to output17) | |
| unknown_outputs | 0 (RTL 0, routed netlist 0, 216 steps each) | ctrl_reset, at most 0 |
| powerdown_errors | 0 | |
| failures | 0 of 60 checks (30 DOUT, 30 TR) | ctrl_bench, at most 0 |

In that run every TURBO data check found 0 errors in 245 bits at a delay of 1.1 ns, FAST 0 in 145 or 170 bits at 1.0 ns and SLOW 0 in 35 bits. The whole receiver draws 1.246 uA with PD asserted at ff_hot (`signoff sim signoff/galia.toml powerdown --corner ff_hot --schematic` at commit 623de75, schematic core, row pd_current, limit 2 uA).

The routed netlist leaks more than the schematic's seven minimum cells, which drew 0.020 uA. When it replaced them at add41c0, the block alone drew 0.263 uA in power-down at ff_hot and the whole receiver's power-down current went from 0.758 uA to 1.001 uA. With the trim and before TURBO the block drew 0.328 uA with RANGE high at code 8, 0.224 uA of it in the six output sg13g2_buf_8, and the trim path (four input buffers, four sg13g2_nor2b_1 and the four sg13g2_buf_1 on the TR lines) 0.057 uA at code 0, 0.063 uA at code 8 and 0.079 uA at code 15. These are ngspice operating points of `build/ctrl/galia_ctrl.spice` alone from `make ctrl` at commit a73ebb9, at the ff_hot corner of signoff's powerdown run, with PD at 1.32 V, ideal sources on the inputs and one supply source for each cell. They simulate the kit's cell netlists without wiring, and the deck is not in the project. With TURBO the block has seven sg13g2_buf_8 and one sg13g2_buf_16 on its outputs; its own leakage has not been measured again.

The planted logic fault, `tests/faults/dout_enable_slip.patch`, decodes the output enable from the FAST term and SLOW, as before TURBO, so DOUT_EN misses TURBO (GALIA design review, fourth reading, E1). ctrl_bench fails on DOUT with it. On a clone of commit 623de75 with the patch applied (`git apply --check` passes) and the unpatched build copied in, `signoff sim signoff/galia.toml ctrl_sim --schematic` gives failures 8 of the 60 checks: all eight TURBO data checks, each with 123 or 124 wrong bits of 245 (DOUT low throughout). The FAST, SLOW and power-down checks and the 30 TR checks pass, and the reset test counts no unknown output and no power-down error, so ctrl_reset stays met.

The trim fault `tests/faults/trim_bit_order.patch` still applies to commit 623de75 (with an offset of ten lines). On a clone of that commit with it applied, `make ctrl` and `signoff sim signoff/galia.toml trim --schematic --samples 0` at every corner give code 14 at tt and at both ss corners and 12 at both ff corners, and a trimmed FAST threshold of 7.91 uA at ss_cold and 7.95 uA at ss_hot, so trim_fast fails (schematic figures; tt 9.47 uA, ff_cold 9.93 uA and ff_hot 9.51 uA stay within 9 to 11 uA).

## Verification

Benches are plain ngspice decks in `bench/`. Each instantiates the whole receiver, with the photodiode model of `spice/photodiode.spice` (signal current, 1 nA dark current, 217 fF, 1 GOhm, 50 Ohm), control inputs through kit buffers, and DOUT loaded by a kit sg13g2_buf_1 and 20 fF.

| Bench | Does | Prints |
|---|---|---|
| prbs | releases PD, sends alternating bits to 320 ns after release and then one PRBS7 period, and checks DOUT with `tools/bitcheck.tcl` | errors (every bit after 300 ns), wake_ns, eye_width_ui, eye_height_mv, power_mw, recovery_ui, onset_ui |
| noise | finds the input current that puts the TIA output on the reference, then runs .noise to PA2's output and integrates it with `tools/noise.tcl` | irn_na, ztia_kohm |
| tia_loop, replica_loop | opens one loop at its inverter input with Tian's probe, runs two AC analyses and computes the loop gain with `tools/loopgain.tcl` | pm_deg, ugf_mhz, t0_db, bw_mhz, zt_kohm |
| levels | sweeps the DC input from 0 to 200 uA | TIA, replica and reference levels, PA1's tail node, crossing_ua |
| powerdown | PD asserted, supply current from a transient | idd_ua |
| bias_start | PD release, or a 10 us supply ramp with PD low | settle_ns, irep_ua |
| trim | searches the trim code at 27 C and 1.2 V (`bench/trim_search.inc`), then sweeps the DC input in FAST and in SLOW with that code at the corner | trim_code, fast_ua and slow_ua (where DOUT switches), fast_out_ua and slow_out_ua (where the TIA output crosses the reference), tail_0u_mv, tail_thr_mv, search_bias_mv |
| trim_prbs | the same search, then the prbs bench's run with the code found | trim_code, and what prbs prints |
| tia_op | finds the threshold current, then the TIA's operating point there, for the hand noise model; no row judges it, and it reads the inverter's device parameters, so it runs with `--schematic` (`doc/tools/operating.tcl`) | threshold_ua, rf_kohm, gm_us, gds_us, cgg_ff, id_ua |

Every bench drives TRIM through kit buffers from the parameter trim, 8 unless a row or `--at trim=N` sets another.

The bit checker makes its own PRBS7 from the all-ones seed, finds the eye centre from DOUT's crossings and the latency from the pattern, and never inverts the polarity. wake_ns is the start of the first correct zero after the last wrong bit, so a receiver stuck at one during wake-up cannot pass on the pattern's opening ones. eye_height_mv is twice the smaller margin between the reference and the TIA output's inner eye edges, at the best sampling phase, so it shows threshold placement as well as opening. recovery_ui is the latest time, from the boundary that ends a one, at which the TIA output rises back through the reference, and onset_ui the same after a zero, both over the PRBS part. The loop step reports a loop that never reaches 0 dB as 180 degrees with its DC loop gain, and says so.

The kit's rppd makes its thermal noise in .noise: an 8.77 kOhm rppd gave 12.06 nV per root hertz at 27 C, as 4kTR does, so the feedback resistors are counted in the noise figures.

CPU time, user plus system, of one whole-receiver PRBS run on the extracted core at ss_cold, one ngspice thread, on the 8-core development machine while other simulations ran: the deck that `signoff sim signoff/galia.toml prbs --corner ss_cold --at fast=1 --at ipp=20e-6 --samples 0` writes (`--at fast=0 --at ipp=4e-6` for SLOW) on the sources of the commit that adds the merge step (as `tools/merge.tcl`, now `layout/tools/merge.tcl`), rerun outside signoff under /usr/bin/time. The unmerged netlist is that of commit 32ee1f2, which `make extract` now keeps as `build/extracted/galia_core_unmerged.spice`.

| Range | Unmerged, 172 MOS | Merged, 46 MOS |
|---|---|---|
| FAST, 20 uA p-p | 95.3 s | 49.9 s |
| SLOW, 4 uA p-p | 64.6 s | 36.3 s |

The schematic core took about 31 s and 21 s before the trim. With TURBO the sign-off run makes 111 PRBS runs, 80 of them for the four mismatch rows of 20 samples each, besides 120 loop runs (105 of the TIA, 15 of the replica), 25 trim runs, 5 of trim_prbs and the model benches. One extracted TURBO PRBS run at ss_cold (40 uA p-p, the deck that `signoff sim signoff/galia.toml prbs --corner ss_cold --at fast=1 --at turbo=1 --at ipp=40e-6 --samples 0` writes on the sources of commit da8a260, rerun under /usr/bin/time on the idle 8-core machine beside the same deck with the earlier 400 ns preamble) takes 75.6 s of CPU time, against 88.9 s with the longer preamble. The whole of `.ci/run` on a clean clone of commit 62a5529, with the control flow, the model benches and five planted faults, took 1637 s of wall time on the 8-core machine (galia.toml: 1310 s for the rows and 175 s for the faults), and 180.7 minutes of user and 2.2 minutes of system CPU time, so on 2 cores it would take about 92 minutes. That is an estimate from the CPU time; CI was not run on 2 cores, and it is on the pending list as within the 120-minute limit but not well under it. Earlier, CI took 1175 s for commit 3b51ee1 before TURBO and 1868 s for commit 5603bc0 with TURBO, before the shorter preamble and the parallel operating points (GALIA design failures, Benches, CI past 30 minutes).

The planted faults are `tests/faults/irep_on_tia_input.patch`, which wires the threshold current to the TIA input and must fail rx_typical, and `tests/faults/out_beside_gate.patch`, which takes GATE up to its port on metal4 one minimum space beside OUT over the TIA's last SLOW strip, for about 28 um, instead of on metal5 over the first SLOW strip. It passes DRC and LVS, raises the IN-and-GATE-to-OUT coupling from 2.20 fF to 8.98 fF, and lowers tia_bw_fast at ss_cold from 377.3 MHz to 345.9 MHz (extracted, `signoff sim signoff/galia.toml tia_loop --corner ss_cold --at fast=1 --at idc=0 --samples 0` on a patched copy of commit 9f086e7), so the row fails. The third, `tests/faults/irep_fast_fingers.patch`, draws the FAST fingers of the threshold current mirror in galia_bias as 16 instead of 8 and must fail model_prbs (see Model on long patterns). It gives 64 and 33 errors at ff_cold and ff_hot, but at ss_cold the model fit refuses the faulted receiver's DC transfer, so that run is an error and the fault is on `signoff/pending`. The fourth, `tests/faults/trim_bit_order.patch`, reverses TRIM's bit order in the decode of `rtl/galia_ctrl.sv`, so the code is no longer monotonic in the bias current and the search settles on code 14 at both ss corners, where the FAST threshold falls to 7.89 uA and trim_fast fails (`signoff sim signoff/galia.toml trim` at every corner on a patched copy of commit 0579878; tt 9.45 uA, ff_cold 9.90 uA and ff_hot 9.49 uA stay within the row).

`doc/crossings.rst` records one run of the receiver, the TIA loop and the bias outside CI at crossings of the ranges that the corners do not pair (slow and cold at 1.32 V, fast and hot at 1.08 V, passives against transistors, and the kit's sf and fs corners).

### Known weaknesses

These figures meet every row but fall short of the plan's aims. They are on `signoff/pending` under keys of the project's own, with the runs that gave them, and Design failures (Pending items and their attempts) records what was tried for each.

- After a 200 uA one in FAST, the TIA output reaches the reference 0.584 UI into the next bit at ss_cold, and 0.652 UI after a 400 uA one in TURBO (extracted, recovery_ui of the prbs bench, CI run of commit 62a5529), against an aim of 0.35 UI. At 20 uA the same figure is already 0.427 UI there. The buffer takes a fixed time off every one, so fast_200u and turbo_400u have no error; the thinnest eye left is turbo_400u at ss_hot, 0.522 UI wide at DOUT, and 0.596 UI at ff_hot.
- The buffer's fixed delay narrows the eye at small inputs: 0.721 UI for FAST at 20 uA at ss_cold and 0.758 UI for TURBO at 40 uA there, where it was about 0.9 UI without it (same run).
- PA1's tail node sits at 50 mV at 0 uA, 28 mV at the threshold and 20 mV at 200 uA at ss_cold in FAST, and 42 mV at the threshold in TURBO (levels, extracted, same run), against the plan's 0.1 V, so the tail device leaves saturation when both inputs are low. A wider pair would raise it but costs tia_bw_fast and tia_bw_turbo more than the drawn core's wiring leaves.
- The FAST bandwidth is 379.5 MHz at ss_cold and 379.1 MHz at ss_hot (tia_loop, idc 0, code 8, same run), against the row's 350 MHz and the redraw's aim of 400 MHz. `make trim-ends` has not been rerun on the redrawn core, so its figures at the trim's end codes are those of the first drawing.
- The extracted wiring of the redrawn core misses the plan's budgets (the wiring table above): OUT carries 17.3 fF against 15 fF, IN and GATE 20.0 fF against 10 fF, the replica output 18.1 fF against 15 fF, and the couplings from IN and GATE to OUT and from RIN and RGATE to the replica output are 2.2 fF against 1 fF. The bandwidth rows are met with it.
- The TIA inverter's current is set by nothing but its own trip point, so it spreads by about ten times from ss_cold to ff_hot.

## Model

`model/galia_rx.va` is a behavioural model of the signal path from IN to PA2's differential output, for long PRBS runs and for the control logic's bench. `make model` compiles it with OpenVAF into `build/model/galia_rx.osdi`, which ngspice loads as an OSDI device. Each stage is a linear response followed by a tanh limiter, because OpenVAF has no events (cross, timer, transition, idtmod and absdelay compile and give wrong results).

| Stage | Equation |
|---|---|
| TIA with photodiode | x = Z_T i_in / (1 - (f/f_n)^2 + j f/(f_n Q)) |
| TIA limiter and threshold | v_t = V_T tanh((x - Z_T I_TH) / V_T) |
| PA1 | v_1 = V_P1 tanh(y_1 / V_P1), with y_1 = A_1 v_t / (1 + j f/f_P1) |
| PA2 | v_2 = V_P2 tanh(y_2 / V_P2), with y_2 = A_2 v_1 / (1 + j f/f_P2) |
| Output | OUTP - OUTN = v_2 with EN high and -V_P2 with EN low, (OUTP + OUTN) / 2 = V_CM |

The second-order section is needed because the closed TIA loop at about 60 degrees of phase margin has Q near 0.8, which two real poles cannot give. The model's output is high for light, as DOUT is.

| Port | Function |
|---|---|
| IN | photocurrent into the pin, sensed in 100 Ohm to VSS (parameter rin) |
| FAST | above VDD/2 selects the FAST parameter set, below it the SLOW set, while TURBO is low |
| TURBO | above VDD/2 selects the TURBO parameter set, whatever FAST is |
| EN | below VDD/2 holds OUTP - OUTN at -V_P2, so a buffer behind it reads low |
| OUTP, OUTN | PA2's differential output; the buffer is not modelled |
| VDD, VSS | reference of the logic inputs and of the output level |

FAST, TURBO and EN act through a tanh about 20 mV wide (parameter vlogic) around VDD/2, and a range change blends the parameter sets, since nothing in the model may switch on an event. Each parameter is the TURBO value weighted by the TURBO input's tanh, plus the blend of the FAST and SLOW values by the FAST input's tanh for the rest, so TURBO overrides FAST as it overrides RANGE in the receiver. The model makes no noise. Benches that need noise inject it at IN as a seeded current sized from .noise, as the model PRBS bench below does.

### Fit

`model/tools/model_fit.tcl` takes every parameter from block benches at one corner, in each of the three ranges, with galia_bias, galia_vgen and galia_ctrl biasing the blocks as galia_rx does and the core from signoff's netlist. The TURBO benches drive TURBO and RANGE high. The AC runs sit at each range's own threshold current, found in its DC sweep (about 20 uA in TURBO), where PA1 and PA2 are linear.

| Parameters | Model parameters | From |
|---|---|---|
| Z_T, f_n, Q | zt, fn, q | AC of the TIA with the photodiode at IN and PA1 and PA2 loading it as in the receiver, -v(out) over the photocurrent, fitted in magnitude and phase up to its own -3 dB frequency |
| V_T | vt | DC transfer of the TIA, ref - out, from 0 to 200 uA in 0.1 uA steps |
| I_TH | ith | the input current at which out crosses ref in that sweep, as in the levels bench |
| A_1, f_P1 | a1, fp1 | (OUTP - OUTN) / (ref - out) of PA1 in the same AC run, loaded by PA2, magnitude fitted up to the TIA's -3 dB frequency |
| V_P1 | vp1 | PA1's DC transfer in the same sweep |
| A_2, f_P2, V_P2, V_CM | a2, fp2, vp2, vcm | PA2 alone, driven differentially at PA1's output level and loaded by galia_buf and DOUT's load, in AC and from -0.4 V to 0.4 V |

Each model parameter exists once for each range (zt_fast, zt_slow, zt_turbo, and so on). The post-amplifiers' poles are fitted to magnitude only, because their phase also carries higher poles that one pole cannot follow. Every fit is refused when its rms error is too large: 0.05 neper for the AC fits, 10 % of the largest output for the post-amplifiers' limiters and 20 % for the TIA's, since the SLOW TIA compresses logarithmically above about 10 uA.

The bench then runs the whole receiver (galia_rx, photodiode, IN to PA2's differential output) and the compiled model with the fitted parameters, both at the threshold, in the range that the run's fast and turbo select (SIGNOFF_FAST and SIGNOFF_TURBO, TURBO overriding), and prints bw_error_pct = 100 (model - receiver) / receiver of their -3 dB bandwidths. No parameter comes from the whole-receiver run. The row model_bw holds FAST (at fast = 1) and model_bw_turbo holds TURBO (at fast = 1, turbo = 1), each within 10 % at every corner.

| Command | Does |
|---|---|
| `make model` | compiles the model into `build/model/galia_rx.osdi` |
| `make model-fit CORNER=ss_cold` | runs `signoff sim signoff/galia.toml model_fit --corner ss_cold` and keeps the fitted parameters in `build/model/galia_rx_ss_cold.spice` (CORNER=tt by default) |
| `tclsh model/tools/model_fit.tcl -header H -netlist N -dir D -corner C -vdd V -range fast` | the same fit outside signoff, for a bench that needs the model at its own corner; `-range` takes fast, slow or turbo (or 1 and 0), `-turbo 1` selects TURBO whatever `-range` is, `-out FILE` names the parameter file, `-compare 0` leaves out the two bandwidth runs |

`make model-fit` runs the FAST point, because every run writes the parameters of all three ranges. The parameter file holds `.param rx_NAME_RANGE` lines for the three ranges and the model card `galia_rx_fit`. A bench includes it and instantiates the model as `nrx in fast turbo en outp outn vdd 0 galia_rx_fit`.

### Model results

FAST, from the model_fit bench of the CI run of commit 62a5529 on a clean clone (row model_bw), with the extracted core and trim code 8 (model figures against the extracted core). One corner takes about 22 s of CPU time.

| Corner | Receiver bandwidth | Model bandwidth | bw_error_pct | Z_T | f_n | Q | V_T | I_TH | A_1 | f_P1 | V_P1 | A_2 | f_P2 | V_P2 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 339.18 MHz | 329.72 MHz | -2.79 % | 7.05 kOhm | 518 MHz | 0.614 | 334 mV | 9.76 uA | 4.17 | 624 MHz | 529 mV | 4.32 | 1082 MHz | 732 mV |
| ss_cold | 330.68 MHz | 316.69 MHz | -4.23 % | 7.66 kOhm | 371 MHz | 0.746 | 372 mV | 8.25 uA | 3.11 | 577 MHz | 172 mV | 4.73 | 947 MHz | 624 mV |
| ss_hot | 311.87 MHz | 301.25 MHz | -3.41 % | 7.81 kOhm | 378 MHz | 0.711 | 331 mV | 8.23 uA | 3.13 | 550 MHz | 345 mV | 3.67 | 926 MHz | 634 mV |
| ff_cold | 344.39 MHz | 345.91 MHz | 0.44 % | 6.31 kOhm | 690 MHz | 0.527 | 326 mV | 11.70 uA | 5.35 | 667 MHz | 737 mV | 5.19 | 1270 MHz | 817 mV |
| ff_hot | 320.44 MHz | 328.60 MHz | 2.55 % | 6.32 kOhm | 622 MHz | 0.540 | 287 mV | 11.06 uA | 4.02 | 637 MHz | 857 mV | 3.88 | 1259 MHz | 716 mV |

In SLOW at tt, from `tclsh model/tools/model_fit.tcl ... -range slow` at commit 5c17181 on the extracted core of that commit, the receiver has 79.05 MHz and the model 76.72 MHz (-2.95 %), with Z_T 38.1 kOhm, f_n 232 MHz and Q 0.337.

TURBO, from the model_fit bench of the same CI run (row model_bw_turbo), with TURBO and RANGE high, extracted core and trim code 8 (model figures against the extracted core):

| Corner | Receiver bandwidth | Model bandwidth | bw_error_pct | Z_T | f_n | Q | V_T | I_TH | A_1 | f_P1 | V_P1 | A_2 | f_P2 | V_P2 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 821.78 MHz | 818.65 MHz | -0.38 % | 1.35 kOhm | 1052 MHz | 0.889 | 437 mV | 19.53 uA | 3.53 | 922 MHz | 541 mV | 3.79 | 1786 MHz | 745 mV |
| ss_cold | 688.12 MHz | 671.70 MHz | -2.39 % | 1.48 kOhm | 734 MHz | 0.900 | 309 mV | 16.50 uA | 2.85 | 878 MHz | 199 mV | 4.17 | 1543 MHz | 671 mV |
| ss_hot | 668.02 MHz | 656.72 MHz | -1.69 % | 1.53 kOhm | 747 MHz | 0.887 | 320 mV | 16.47 uA | 2.63 | 831 MHz | 337 mV | 3.24 | 1514 MHz | 651 mV |
| ff_cold | 897.17 MHz | 918.16 MHz | 2.34 % | 1.20 kOhm | 1425 MHz | 0.856 | 632 mV | 23.41 uA | 4.54 | 997 MHz | 816 mV | 4.51 | 2109 MHz | 833 mV |
| ff_hot | 840.15 MHz | 873.06 MHz | 3.92 % | 1.24 kOhm | 1256 MHz | 0.851 | 386 mV | 22.11 uA | 3.43 | 966 MHz | 875 mV | 3.39 | 2081 MHz | 733 mV |

signoff sim's closing lines judge both rows over all ten points of a run with --at turbo=0,1, so read each row at its own points, as in the tables. The figures before the redraw are in the git history.

Most of the remaining error is the reference, not the fit. Above about 20 MHz ref moves with the TIA output, against it by about 6.5 % of out at ss_cold and along with it by about 3.5 % at ff_hot, while the model holds its threshold still. The bandwidth of the product of the measured block responses (TIA, PA1, PA2) is within 0.4 % of the model's at ss_cold and ff_hot, and within 0.2 % of the receiver's at tt, where ref holds still.

### Model on long patterns

The command bench model_prbs (`model/tools/model_prbs.tcl`) runs the model on a PRBS pattern with the receiver's own noise, at one corner and range, and takes nothing from another run:

1. It fits the model at that corner with `model/tools/model_fit.tcl`, every range, without the bandwidth comparison.
2. It runs .noise of the whole receiver at the fitted threshold current, from a current source at IN to PA2's differential output, as the noise bench does.
3. `model/tools/noisegen.tcl` fits white noise plus noise rising with the square of frequency to the input-referred density from 1 MHz to three times the range's noise band (1.05 GHz FAST, 210 MHz SLOW) and draws it with seed 1 at ten samples per UI. An XSPICE filesource and a VCCS feed that current into IN.
4. The pattern drives IN at the range's rate (2 ns or 10 ns UI) from a zero dark level, with edges of 0.1 UI. Twenty dark bits come first, and the first 16 bits of the next period follow the pattern.
5. OUTP - OUTN is sampled 20 times per UI and sliced at zero. Every delay up to 6 UI is tried, and the one with the fewest errors is kept (the widest opening on a tie). The polarity is never inverted, and every bit of the period counts.

| Figure | Meaning |
|---|---|
| errors | wrong bits in one period |
| eye_height_mv | lowest one less highest zero of OUTP - OUTN at the kept delay, negative when the eye is closed |
| noise_na | rms of the injected noise current over the fitted band |
| delay_ui | the kept delay |
| ith_ua | the fitted threshold current |
| smallest_ua, largest_failing_ua | the result of the search below, when MODEL_PRBS_SEARCH is set |

It runs FAST and SLOW, and refuses TURBO, for which it has no rate or noise band. With the three-range fit at commit 623de75, `signoff sim signoff/galia.toml model_prbs --corner tt --schematic` gives 0 errors in FAST at 20 uA p-p (eye_height_mv 1337, noise_na 113) and in SLOW at 4 uA p-p (1462 mV, 15.2 nA), model figures against the schematic core. The rows model_prbs (FAST, 20 uA p-p) and model_prbs_slow (SLOW, 4 uA p-p) hold the PRBS7 errors at 0 at every corner. They are two rows on one bench because an at table gives every combination of its values. One run takes about 28 s of CPU time, most of it the fit. In the environment, MODEL_PRBS_PATTERN=15 selects PRBS15 and MODEL_PRBS_SEARCH=N adds N halving steps between no current and the row's current, each a whole pattern, to find the smallest error-free current.

Model figures, from `signoff sim signoff/galia.toml model_prbs --corner tt,ss_cold,ss_hot,ff_cold,ff_hot` at commit 81162be with the extracted core:

| Corner | FAST errors at 20 uA | eye_height_mv | noise_na (nA rms) | I_TH | SLOW errors at 4 uA | eye_height_mv | noise_na (nA rms) | I_TH |
|---|---|---|---|---|---|---|---|---|
| tt | 0 | 1429 | 135.8 | 9.76 uA | 0 | 1523 | 16.7 | 1.95 uA |
| ss_cold | 0 | 1188 | 169.4 | 8.24 uA | 0 | 1460 | 15.8 | 1.65 uA |
| ss_hot | 0 | 1146 | 209.7 | 8.22 uA | 0 | 1391 | 19.6 | 1.64 uA |
| ff_cold | 0 | 1622 | 101.4 | 11.71 uA | 0 | 1634 | 14.9 | 2.34 uA |
| ff_hot | 0 | 1265 | 139.3 | 11.06 uA | 0 | 1361 | 18.7 | 2.21 uA |

The white and f-squared terms miss the hump that the reference adds to the input-referred density below about 30 MHz, so the fitted shape is scaled in power until the drawn current carries the whole integral of the spectrum over the fitted band (`model/tools/noisegen.tcl`); the scale was up to 1.45 in power (17 % in rms) in FAST at ss_cold and ss_hot.

`make model-check` runs the same bench on PRBS15 with six halving steps, FAST at 20 uA and SLOW at 4 uA at every corner, three runs at a time (MODEL_JOBS), and writes the record `doc/model_check.rst` with the commit and the commands that made it. It is not part of CI. One corner and range takes about 7 minutes of CPU time.

From `make model-check` at commit 76e8785 (model figures, extracted core, noise scaled to the spectrum's power), PRBS15 of 32767 bits with the noise injected:

| Corner | FAST errors at 20 uA | FAST smallest error-free | SLOW errors at 4 uA | SLOW smallest error-free |
|---|---|---|---|---|
| tt | 0 | 10.00 uA | 0 | 2.06 uA |
| ss_cold | 0 | 8.75 uA | 0 | 1.75 uA |
| ss_hot | 0 | 8.75 uA | 0 | 1.75 uA |
| ff_cold | 0 | 12.19 uA | 0 | 2.44 uA |
| ff_hot | 0 | 11.56 uA | 0 | 2.31 uA |

The steps resolve 0.31 uA in FAST and 0.0625 uA in SLOW, and the largest failing current lies one step below each figure. With a zero dark level the ones must clear the threshold, so the smallest error-free current sits just above the fitted I_TH (9.76 uA FAST and 1.95 uA SLOW at tt) at every corner, and the minimum swings of 20 uA and 4 uA are 1.6 to 2.4 times that.

The planted circuit fault `tests/faults/irep_fast_fingers.patch` draws the FAST fingers of the IREP mirror in galia_bias as 16 instead of 8, so IREP is about 18 uA in FAST. The fitted model follows the faulted circuit, so model_bw cannot catch it. On a patched clone of commit 583e45b (`make netlists`, then `signoff sim signoff/galia.toml model_fit` and `model_prbs --at fast=1 --at ipp=2e-5` at every corner, extracted core, model figures), model_prbs reads 64 errors at ff_cold and 2 at ff_hot, where the fitted threshold is 21.1 uA and 19.9 uA, and 0 at tt and the ss corners, so the row fails. model_bw stays within its band (the figures without the fault are those of the CI run of 583e45b):

| Corner | bw_error_pct | bw_error_pct with the fault | I_TH | I_TH with the fault | model_prbs errors with the fault |
|---|---|---|---|---|---|
| tt | -0.32 % | -1.81 % | 9.76 uA | 17.56 uA | 0 |
| ss_cold | -3.10 % | -2.94 % | 8.24 uA | 14.84 uA | 0 |
| ss_hot | -2.13 % | -2.42 % | 8.22 uA | 14.80 uA | 0 |
| ff_cold | 3.80 % | 1.46 % | 11.71 uA | 21.07 uA | 64 |
| ff_hot | 4.46 % | 3.62 % | 11.06 uA | 19.91 uA | 2 |

## Files

| Folder | Holds |
|---|---|
| xschem/ | leaf cells and xschemrc |
| rtl/ | galia_ctrl in SystemVerilog |
| flow/ | the stock ORFS configuration of galia_ctrl for ihp-sg13g2 and `run.tcl`, which runs it and prints its figures |
| flow/tools/ | the routed-netlist converter (`ctrl_spice.tcl`) and the control-logic benches (`ctrl_sim.tcl`, `ctrl_bench.tcl`) |
| model/ | the Verilog-A model of the receiver |
| model/tools/ | the model fit and its least-squares fits (`model_fit.tcl`, `fit.tcl`), the noise current generator (`noisegen.tcl`), the model PRBS bench (`model_prbs.tcl`) and the model check (`model_check.tcl`) |
| spice/ | galia_core, galia_rx, the photodiode model, the generated PRBS7 stimulus |
| bench/ | ngspice decks |
| layout/ | the Magic script of the core |
| layout/tools/ | the extraction steps, gate overlap (`overlap.tcl`) and merge of parallel copies (`merge.tcl`), and the wiring measurement (`wiring.tcl`) |
| tools/ | the measurements that the benches call, bit checker (`bitcheck.tcl`), noise integrator (`noise.tcl`) and loop-gain step (`loopgain.tcl`), with the raw-file reader (`raw.tcl`), the frequency-response helpers that the loop-gain step, the model fit and the datasheet plots share (`response.tcl`), the PRBS7 pattern and its stimulus generator (`prbs7.tcl`, `prbs.tcl`), the reader of a configuration's corners and rows (`limits.tcl`) and the run records (`provenance.tcl`) |
| signoff/ | the sign-off configurations of the receiver and of the drawn core, the copied locked limits, the pending list |
| tests/ | product code tests, own inputs in tests/cases/, planted faults in tests/faults/ |
| doc/ | datasheet and its source and plots, design review, design failures, crossings, the layout picture |
| doc/tools/ | the datasheet generator (`datasheet.tcl`) and its plots (`datasheet_plots.tcl`), the hand noise model and its operating points (`handnoise.tcl`, `operating.tcl`), the README results tables (`results.tcl`) and the layout picture (`layout_plot.py`) |
