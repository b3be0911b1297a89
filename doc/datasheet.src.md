# GALIA datasheet

GALIA is a two-rate optical receiver front end for IHP SG13G2. It reads an on-chip photodiode and gives you NRZ bits for a digital core. In FAST it receives 500 Mb/s from 20 uA p-p of photocurrent upwards, and in SLOW it receives 100 Mb/s from 4 uA p-p upwards with higher sensitivity. The slicing threshold comes from a replica of the transimpedance amplifier (TIA), fed half the range's minimum swing, so it sits mid-eye and follows process, supply and temperature. A four-bit trim of the bias current, set once at test, takes out most of what remains of the corner spread. Nothing is AC coupled, and DOUT carries correct bits within 300 ns of power-down release.

The signal path is an inverter TIA with active feedback, a two-stage resistively loaded differential post-amplifier (PA1 and PA2), and a CMOS output buffer. A beta-multiplier bias with start-up feeds every block and the replica's threshold current (10 uA FAST, 2 uA SLOW).

## Pins

| Pin | Direction | Function |
|---|---|---|
| IN | analog input | photodiode anode; the photocurrent flows into the pin |
| DOUT | output | NRZ data, high for light, low while PD is asserted |
| RANGE | input | 1 selects FAST (500 Mb/s), 0 selects SLOW (100 Mb/s) |
| PD | input | 1 powers the receiver down |
| TRIM[3:0] | input | bias trim code, binary, 8 nominal, static while the receiver runs |
| VDD, VSS | supply | 1.08 V to 1.32 V |

Connect the photodiode's cathode to a positive supply and its anode to IN. DOUT is meant to drive a standard cell input (the benches load it with an sg13g2_buf_1 and 20 fF). RANGE, PD and TRIM are CMOS levels from standard cells.

## Operating conditions

| Condition | Min | Typical | Max | Unit |
|---|---|---|---|---|
| Supply VDD | 1.08 | 1.2 | 1.32 | V |
| Temperature | -40 | 27 | 85 | C |
| Photodiode junction capacitance | | 217 | | fF |
| Photodiode dark current | | 1 | | nA |
| Input, FAST | 20 | | 200 | uA p-p |
| Input, SLOW | 4 | | | uA p-p |

The figures assume the photodiode of the benches: a unipolar signal current with 1 nA of dark current, 217 fF of junction capacitance, 1 GOhm in parallel and 50 Ohm in series, with edges of 0.1 UI from 10 % to 90 %. FAST inputs up to 400 uA p-p are a stretch row of the specification. A larger junction lowers the FAST bandwidth, which has little margin at the slow corner. Only sg13_lv devices are used.

The corners are tt (1.2 V, 27 C), ss_cold (1.08 V, -40 C), ss_hot (1.08 V, 85 C), ff_cold (1.32 V, -40 C) and ff_hot (1.32 V, 85 C), with the kit's resistor and capacitor corners following the MOS corner. Mismatch samples are drawn at tt with fixed seeds.

## Using it

Hold PD high until the supply is up, then release it. The wake-up budget gives the bias 150 ns to settle, the replica filter the next 100 ns and the signal path 50 ns, so bits on DOUT are correct from 300 ns after release at the latest. A change of RANGE with the receiver on is shown only on the receiver model (the control bench, correct bits 300 ns after the change); no transistor bench shows it yet, so assert PD while you change the range. DOUT is held low whenever PD is high, and the receiver then draws at most 2 uA.

Choose SLOW if your signal can be as small as 4 uA p-p and 100 Mb/s is fast enough, and FAST otherwise.

### Trimming the threshold

Every bias current, and with it the replica's threshold current, follows TRIM. Code 8 is the nominal one, and every row of the specification is met with it untrimmed. A step is 3.57 % of the bias resistance at code 8. Because the current goes as the inverse of the resistance, the FAST threshold moves by 2.8 % a step at the low codes and by 4.8 % at the high ones, and spans -23 % (code 0) to +35 % (code 15) of its value at code 8 (levels bench at tt over every code, extracted core, commit ffaf53c). In power-down TRIM has no effect, so it may be unknown then.

To trim a part at test, hold it at 27 C and 1.2 V in FAST with PD low and a DC photocurrent of 10.2 uA into IN, which is 10 uA raised by half a step. Then search the code from the most significant bit down: set the bit under test, keep it if DOUT reads high, and clear it otherwise. After four steps the code is the one whose FAST threshold lies nearest 10 uA. Store it in your digital core and drive TRIM with it whenever the receiver is on. The same code serves SLOW. The trim bench does exactly this at the corner's process and each mismatch sample, then measures the thresholds at the corner's own temperature and supply (rows trim_fast, trim_slow and their mismatch rows, and trim_prbs).

## Results

Every figure below is the worst, typical and best value that a sign-off run found over its corners and at-points, in the unit of the row and against the specification's limit. Typical is the value at tt, or the range of values at tt where a row holds at several DC inputs or mismatch samples there. A row that has no figure yet is printed as not run, with its reason from the pending list. Figures marked extracted come from the drawn core, extracted with its wiring capacitance, inside the whole receiver. Figures marked schematic come from the core's schematic. The noise figures are estimates from .noise, because ngspice devices are silent in transient.

### Extracted core

@results-extracted@

### Schematic core

@results-schematic@

### Model

The Verilog-A model of the signal path is judged on its bandwidth against the transistors and on PRBS7 with the .noise spectrum injected.

@results-model@

### Control logic

@results-logic@

## Sensitivity

The sensitivity is taken as the peak-to-peak photocurrent at which NRZ reaches a bit error ratio of 1e-12 with Gaussian noise of equal rms on both levels, 2 Q i_n with Q = @q@. From .noise, i_n is the noise bench's irn_na, the input-referred current integrated from 1 kHz to 350 MHz (FAST) or 70 MHz (SLOW) at the threshold current, through PA2. From the hand model it is the Personick sum

i_n^2 = 4kT gamma / g_m (2 pi C_T)^2 I3 B^3 + 4kT / R_F I2 B + 2 q I_dark I2 B

with I2 = 0.56, I3 = 0.087 and B the bit rate. The three terms are the channel noise of the TIA inverter, the feedback resistance and the dark current. The hand model leaves out the post-amplifier, the feedback PMOS and diode as separate sources, and the bias, so a ratio above 1 is expected.

The inputs of the hand model are estimates taken as follows:

| Input | Taken from |
|---|---|
| g_m | the sum of the inverter NMOS and PMOS transconductances at the threshold current, operating point of the schematic (`bench/tia_op.spice`) |
| C_gg | the inverter's gate capacitance from the same operating point |
| C_T | 217 fF of photodiode, C_gg, @wiring-ff@ fF of extracted wiring on IN and GATE (`@wiring-netlist@`) and @well-ff@ fF of the feedback PMOS n-well, which the schematic estimates |
| R_F | the small-signal drop across the feedback set for 1 uA about the threshold current, same operating point |
| I_dark | 1 nA, the photodiode model |
| B | 500 Mb/s (FAST), 100 Mb/s (SLOW) |
| gamma | @gamma@, a value usual for short-channel devices, not fitted to the kit |
| T | the corner's temperature |

The operating points are from @operating-run@, on the schematic core. The .noise column is from @noise-run@, on the extracted core.

@noise-inputs@

Every figure in the next table is an estimate. Currents are in nA rms, and the sensitivities and the specification's minimum input in uA p-p. The ratio is .noise over the hand total.

@noise-compare@

## Plots

@plots@
