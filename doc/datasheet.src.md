# GALIA datasheet

GALIA is an optical receiver front end for IHP SG13G2. It reads an on-chip photodiode and gives you NRZ bits for a digital core. In FAST it receives 500 Mb/s from 20 uA p-p of photocurrent upwards, and in SLOW it receives 100 Mb/s from 4 uA p-p upwards with higher sensitivity. In TURBO it receives 1 Gb/s from 40 uA p-p upwards, for short links with more light. The slicing threshold comes from a replica of the transimpedance amplifier (TIA), fed half the range's minimum swing, so it sits mid-eye and follows process, supply and temperature. A four-bit trim of the bias current, set once at test, takes out most of what remains of the corner spread. Nothing is AC coupled, and DOUT carries correct bits within 300 ns of power-down release.

The signal path is an inverter TIA with active feedback, a two-stage resistively loaded differential post-amplifier (PA1 and PA2), and a CMOS output buffer. A beta-multiplier bias with start-up feeds every block and the replica's threshold current (10 uA FAST, 2 uA SLOW, 20 uA TURBO). Each range has its own feedback set in the TIA and in the replica, and its own post-amplifier setting. Because the threshold sits at half the smallest swing, a large input stretches each one; the output buffer delays the start of every one by a fixed time (about 0.46 ns in FAST and SLOW and 0.22 ns in TURBO at 27 C and 1.2 V), so inputs up to ten times the minimum keep an open eye, at the cost of a somewhat narrower eye at the smallest inputs.

## Pins

| Pin | Direction | Function |
|---|---|---|
| IN | analog input | photodiode anode; the photocurrent flows into the pin |
| DOUT | output | NRZ data, high for light, low while PD is asserted |
| RANGE | input | 1 selects FAST (500 Mb/s), 0 selects SLOW (100 Mb/s) |
| TURBO | input | 1 selects TURBO (1 Gb/s) whatever RANGE is |
| PD | input | 1 powers the receiver down |
| TRIM[3:0] | input | bias trim code, binary, 8 nominal, static while the receiver runs |
| VDD, VSS | supply | 1.08 V to 1.32 V |

Connect the photodiode's cathode to a positive supply and its anode to IN. DOUT is meant to drive a standard cell input (the benches load it with an sg13g2_buf_1 and 20 fF). RANGE, TURBO, PD and TRIM are CMOS levels from standard cells.

## Operating conditions

| Condition | Min | Typical | Max | Unit |
|---|---|---|---|---|
| Supply VDD | 1.08 | 1.2 | 1.32 | V |
| Temperature | -40 | 27 | 85 | C |
| Photodiode junction capacitance | | 217 | | fF |
| Photodiode dark current | | 1 | | nA |
| Input, FAST | 20 | | 200 | uA p-p |
| Input, SLOW | 4 | | | uA p-p |
| Input, TURBO | 40 | | 400 | uA p-p |

The figures assume the photodiode of the benches: a unipolar signal current with 1 nA of dark current, 217 fF of junction capacitance, 1 GOhm in parallel and 50 Ohm in series, with edges of 0.1 UI from 10 % to 90 %. FAST inputs up to 400 uA p-p are a stretch row of the specification. TURBO and its limits are the project's own, beyond the specification. A larger junction lowers the FAST and TURBO bandwidths, which have little margin at the slow corner. Only sg13_lv devices are used.

The corners are tt (1.2 V, 27 C), ss_cold (1.08 V, -40 C), ss_hot (1.08 V, 85 C), ff_cold (1.32 V, -40 C) and ff_hot (1.32 V, 85 C), with the kit's resistor and capacitor corners following the MOS corner. Mismatch samples are drawn at tt with fixed seeds.

## Using it

Hold PD high until the supply is up, then release it. The wake-up budget gives the bias 150 ns to settle, the replica filter the next 100 ns and the signal path 50 ns, so bits on DOUT are correct from 300 ns after release at the latest. DOUT is held low whenever PD is high, and the receiver then draws at most 2 uA.

Assert PD while you change RANGE or TURBO. A change with the receiver on is shown only on the receiver model: the control bench runs the control logic around the Verilog-A model of the signal path and finds correct bits within 300 ns of every transition of PD, RANGE and TURBO (row ctrl_bench, a model figure). No transistor bench changes the range while the receiver is on.

### Choosing a range

| RANGE | TURBO | Range |
|---|---|---|
| 0 | 0 | SLOW |
| 1 | 0 | FAST |
| either | 1 | TURBO |

Choose SLOW if your signal can be as small as 4 uA p-p and 100 Mb/s is fast enough. Choose FAST for 500 Mb/s from 20 uA p-p upwards. Choose TURBO for 1 Gb/s on short links that deliver at least 40 uA p-p. TURBO buys its bandwidth with a lower transimpedance, about a fifth of the FAST one at DC (R_F in the inputs of the hand noise model below). Its noise is also integrated over twice the FAST band, and it therefore needs twice the FAST signal.

### Trimming the threshold

Every bias current, and with it the replica's threshold current, follows TRIM. Code 8 is the nominal one, and every row of the specification is met with it untrimmed. A step is 3.57 % of the bias resistance at code 8. Because the current goes as the inverse of the resistance, the FAST threshold moves by 2.8 % a step at the low codes and by 4.8 % at the high ones, and spans -23 % (code 0) to +35 % (code 15) of its value at code 8 (levels bench at tt over every code, extracted core, commit ffaf53c). In power-down TRIM has no effect, so it may be unknown then.

To trim a part at test, hold it at 27 C and 1.2 V in FAST with PD low and a DC photocurrent of 10.2 uA into IN, which is 10 uA raised by half a step. Then search the code from the most significant bit down: set the bit under test, keep it if DOUT reads high, and clear it otherwise. After four steps the code is the one whose FAST threshold lies nearest 10 uA. Store it in your digital core and drive TRIM with it whenever the receiver is on. The same code serves SLOW and TURBO, because every threshold current is mirrored from the one bias current that the trim sets. You need no search in TURBO. The trim bench does exactly this at the corner's process and each mismatch sample, then measures the thresholds at the corner's own temperature and supply (rows trim_fast, trim_slow, trim_turbo, the mismatch rows of FAST and SLOW, and trim_prbs).

## Results

Every figure below is the worst, typical and best value that a sign-off run found over its corners and at-points, in the unit of the row and against its limit. The limits are the specification's, except those of the trim and TURBO rows, which are the project's own. Typical is the value at tt, or the range of values at tt where a row holds at several DC inputs or mismatch samples there. A row at TURBO = 1 is a TURBO row whatever RANGE is. A row that has no figure yet is printed as not run, with its reason from the pending list. Figures marked extracted come from the drawn core, extracted with its wiring capacitance, inside the whole receiver. Figures marked schematic come from the core's schematic. The noise figures are estimates from .noise, because ngspice devices are silent in transient.

### Extracted core

@results-extracted@

### Schematic core

@results-schematic@

### Model

The Verilog-A model of the signal path is judged on its FAST and TURBO bandwidths against the transistors and on PRBS7 with the .noise spectrum injected. These are model figures.

@results-model@

### Control logic

The control bench runs the control logic around the receiver model, so its figures are model figures.

@results-logic@

## Noise-limited sensitivity

The sensitivity is taken as the peak-to-peak photocurrent at which NRZ reaches a bit error ratio of 1e-12 with Gaussian noise of equal rms on both levels, 2 Q i_n with Q = @q@. This is the noise limit alone, not the smallest input that the receiver takes. The slicing threshold is fixed at half the range's minimum input, so the threshold and its spread over corners set the smallest input, and the receiver is specified from the minimum input in the last column of the table below. At the noise-limited figure DOUT never rises, and every one is lost. From .noise, i_n is the noise bench's irn_na, the input-referred current at the threshold current, through PA2, integrated from 1 kHz to the range's noise band. From the hand model it is the Personick sum

i_n^2 = 4kT gamma / g_m (2 pi C_T)^2 I3 B^3 + 4kT / R_F I2 B + 2 q I_dark I2 B

with I2 = 0.56, I3 = 0.087 and B the range's bit rate. The three terms are the channel noise of the TIA inverter, the feedback resistance and the dark current. The hand model leaves out the post-amplifier, the feedback PMOS and diode as separate sources, and the bias, so a ratio above 1 is expected.

Each range has its own bit rate, noise band and minimum input:

@noise-ranges@

The inputs of the hand model are estimates taken as follows:

| Input | Taken from |
|---|---|
| g_m | the sum of the inverter NMOS and PMOS transconductances at the threshold current, operating point of the schematic (`bench/tia_op.spice`) |
| C_gg | the inverter's gate capacitance from the same operating point |
| C_T | 217 fF of photodiode, C_gg, @wiring@, and @well-ff@ fF of the feedback PMOS n-well, which the schematic estimates |
| R_F | the small-signal drop across the feedback set for 1 uA about the threshold current, same operating point |
| I_dark | 1 nA, the photodiode model |
| B | the range's bit rate |
| gamma | @gamma@, a value usual for short-channel devices, not fitted to the kit |
| T | the corner's temperature |

The operating points are from @operating-run@, on the schematic core. The .noise column is from @noise-run@, with the core @noise-core@.

@noise-inputs@

Every figure in the next table is an estimate. Currents are in nA rms, and the sensitivities and the range's minimum input in uA p-p. The ratio is .noise over the hand total.

@noise-compare@

## Plots

@plots@
