# junco-level

junco-level is a level-crossing analog-to-digital converter IP for IHP SG13G2. It takes a
differential input of 1.2 V peak-to-peak full scale around 0.7 V, and samples only when the
input has moved by one LSB: 4.69 mV in 8-bit mode or 18.75 mV in 6-bit mode, chosen by a
pin. Each sample gives the code of the level crossed and the time since the previous sample
in 1 us ticks. The loop delay from a crossing to the settled DAC is 1 us or less. It serves
slow pressure, temperature and strain channels of an industrial sensor interface.

The input is subtracted inside the DAC. The input drives C_IN continuously while the
converter tracks, so only the residue between the input and the DAC level reaches the
charge amplifier, whose summing nodes stay within about one LSB of the 0.7 V common mode.
Two window comparators watch the residue, and a controller steps an up/down counter, moves
the DAC and records delta-t whenever the residue leaves the window.

## Block diagram

```
              C_IN 16 Cu                    residue = outn - outp = 2 (Vin - Vdac)
 vinp ─[input_switch]─||─┐ sump  ┌─────┐ outp ─┬─► comparator up (ref_up, trim_up) ─► up ─┐
 vinn ─[input_switch]─||─┤ sumn ─┤ ota ├ outn ─┴─► comparator dn (ref_dn, trim_dn) ─► dn ─┤
 15 dac_unit + dac_fine ─||─┤    └─────┘                                                   ▼
 (vrefp, vrefn, rstring)    └─ C_FB 8 Cu and reset_switch, output to summing node    controller
 bias: iref mirror ─► ota, comparators; rppd ladder ─(mode_sel)─► ref_up, ref_dn       code, dt, valid,
 therm[14:0], fine[15:0], park, ota_rst, mode_sel ◄─────────────────────────────────  dir, overrange
```

| block | view | file | layout |
|---|---|---|---|
| ota | xschem | xschem/ota.sch | layout/ota.tcl |
| reset_switch | xschem | xschem/reset_switch.sch | layout/reset_switch.tcl |
| comparator | xschem | xschem/comparator.sch | layout/comparator.tcl |
| bias | xschem | xschem/bias.sch | |
| dac_unit, dac_fine, rstring, input_switch | xschem | xschem/*.sch | |
| cdac, frontend, junco_level | SPICE | spice/*.sp | |
| controller | SystemVerilog | rtl/controller.sv | |

The sheets are the sources and are edited in xschem. Each drawn cell has one Magic Tcl
script that places the kit's devices and draws the wiring, with common-centroid input pairs,
dummies, guard rings and sides mirrored about the centre. make builds the layouts into
build/layout/. The drawn cells are simulated from their extracted layouts in every
converter run, and the array, ladder and bias stay schematic with estimated wire loads on
the routes between blocks.

| ota | reset_switch | comparator |
|---|---|---|
| ![ota](doc/figures/ota_layout.png) | ![reset switch](doc/figures/reset_switch_layout.png) | ![comparator](doc/figures/comparator_layout.png) |

The pictures are written by doc/figures/layout_png.py from the built layouts.

## Results

Figures come from the run of `bash .ci/run` on a clean clone on 2026-12-24 (`signoff run`
on the four configurations at commit f421cec), unless a row names another run. In every
converter run the OTA, the reset switch and the comparators are their extracted layouts,
and the bias block, the array and the ladder are schematic with estimated wire loads
(signoff calls such a run schematic). vrefp and vrefn come through 100 Ohm each, the
largest source that the datasheet allows. The worst value is over the corners typ,
slow_cold, slow_hot and fast_hot, and over 8 mismatch samples where the row has them. In
the view column, extracted core means those three cells extracted and the rest schematic,
model means the real-number model with its parameters from block decks of the extracted
core at the same corner, and controller netlist means the controller after clock tree
synthesis with the kit's typical Liberty and the activity of an idle logic run.

| row | limit | worst | where | view | status |
|---|---|---|---|---|---|
| loop delay, 8-bit mode, eight clock phases | 1 us or less | 0.651 us | slow_hot | extracted core | met |
| window threshold error after trim, 8-bit mode | 2.3 mV or less | 1.95 mV | fast_hot, sample 6 | extracted core | met |
| trim step, input-referred | 1.5 mV or less | 0.773 mV | slow_cold, sample 4 | extracted core | met |
| trim range less untrimmed offset | 0 mV or more | 5.71 mV | fast_hot, sample 7 | extracted core | met |
| triangle, missed and extra crossings | 0 | 0 | every corner | extracted core | met |
| triangle, delta-t error | 1 period or less | 0.75 | every corner | extracted core | met |
| droop over 200 us, 8 samples at typ | 0.25 LSB or less | 0.0210 LSB | typ, sample 4 | extracted core | met |
| droop over 200 us, 8 samples at the other corners | 0.25 LSB or less | 0.0625 LSB | fast_hot, sample 2 | extracted core | met |
| droop over 200 us, 30 samples | 0.25 LSB or less | 0.112 LSB | fast_hot, sample 10 | extracted core | met, 30-sample run before the string change |
| static power of the whole IP, 8-bit mode | 160 uW or less | 128.9 uW | typ | extracted core and controller netlist | met |
| static power of the whole IP, 6-bit mode | 160 uW or less | 127.5 uW | typ | extracted core and controller netlist | met |
| model SNDR, -1 dBFS 100 Hz, 8-bit mode | 44 dB or more | 61.0 dB | typ | model | met |
| model loop delay against the transistors' | 15 % or less | 21.8 % | slow_hot | model and extracted core | missed, open |
| function from power-up, code error | 1 LSB or less | 0 | typ | extracted core | met |
| function, missed and extra crossings | 0 | 0 | typ | extracted core | met |
| OTA phase margin, reset and tracking | 60 deg or more | 71.4 deg | fast_hot | extracted OTA and switch | met |
| CMFB phase margin | 45 deg or more | 66.9 deg | fast_hot | extracted OTA and switch | met |
| controller bench, failures | 0 | 0 | 29 cases | logic, Icarus | met |
| controller reset, unknown outputs | 0 | 0 | | logic, Icarus | met |
| flow setup and hold slack, slow corner | 0 ns or more | 9.72 and 0.343 ns | 1.08 V, 125 C | routed netlist | met |
| flow setup and hold slack, fast corner | 0 ns or more | 9.89 and 0.112 ns | 1.32 V, -40 C | routed netlist | met |
| flow route violations | 0 | 0 | | routed netlist | met |
| OTA alone, tracking phase margin | 60 deg or more | 86.7 deg | fast_hot | extracted | met |
| reset switch alone, droop | 0.25 LSB or less | 0.127 LSB | fast_hot, sample 7 | extracted | met |
| comparator alone, trim step | 1.5 mV or less | 0.773 mV | slow_cold, sample 4 | extracted | met |
| loop delay, 6-bit mode (stretch) | 0.5 us or less | 0.566 us | slow_hot | extracted core | missed |
| model ENOB (stretch) | 8 bits or more | 9.84 bits | typ | model | met |

The rows of the OTA, reset switch and comparator alone come from their own configurations
in the same run. The 30-sample droop row comes from `signoff sim signoff/junco.toml droop
--corner fast_hot,slow_cold --samples 30` and the 30-sample trim runs from `make
mismatch30`, both on the design before the string and ladder change and recorded in
doc/design_notes.rst. The model rows still take exact, equal thresholds, as the open items
say.

At an idle input the IP draws 128.9 uW at typ in 8-bit mode: 113.3 uW from the analog
supply, 1.7 uW from the references and 13.9 uW in the controller, whose flops are clocked
only where their state can change. The string and the window ladder draw 2.8 uA from the
references. doc/datasheet.rst gives power by part and mode, and the reference current as
static current and as charge per step.

The project's own rows hold findings of the design review in the same run: the residue
changes sign at code 149 for +100 mV (typ), the summing-node common mode is within 5.02 mV
of vcm when the reset switches first open (fast_hot), a sample that starts the periodic
refresh is settled within 0.079 LSB when the array parks (fast_hot), the summed dt of the
triangle record stays within 0.875 tick of the time between its samples (every corner),
the function record holds one refresh at an idle input of +302 mV (typ), and idle inputs
of -0.5 V and near full scale give no missed or extra crossing through the refresh after
the power-up walk (slow_cold, and fast_hot near full scale). The four planted faults are
caught: a DAC unit of the wrong width by the mapping row (code 147), a thermometer unit
wired to the next unit's switch by the model's SNDR (27.9 dB), a walk rule that counts
closely spaced steps by the controller bench (5196 failures), and a swapped pair drain in
the OTA layout by LVS. Open items are listed in signoff/pending.

The drawn cells' configurations ended in SIGNOFF PASS, and the converter's in SIGNOFF
OPEN, with the model's loop-delay agreement at slow_hot as its one open row. The run took
1164 s of wall time and 127 CPU-minutes on 8 cores, which `.ci/run` prints at its end, so
it needs a little over an hour on two cores within CI's two hours. The converter's spec
check took 952 s and its planted faults 207 s, with the drawn cells' configurations
running beside it at a low priority. doc/design_notes.rst gives the breakdown by bench.

The datasheet is doc/datasheet.rst, and the production trim is doc/trim_procedure.rst.

## Use

Two commands do everything on a fresh machine of this kind (ngspice, Icarus Verilog,
xschem, Magic, netgen, KLayout with its Python module in `$PYTHON_EXE`, Yosys, OpenROAD
with OpenROAD-flow-scripts in `$FLOW_HOME`, the IHP SG13G2 kit under `$PDK_ROOT` and
`signoff` on the path). The first runs
the whole converter at the typical corner from power-up and prints its codes and delta-t:

    make function

The second is the test command that CI calls. It builds the netlists and the controller,
runs `signoff run` on every configuration in signoff/, runs the measurement's own tests
and prints the open items:

    make check

Longer runs are make targets outside CI, whose results are recorded in
doc/design_notes.rst. `make mismatch30` runs trim and droop with 30 mismatch samples at
fast_hot and slow_cold, and `make crossings` runs each block's shortest bench at the corners
where the specification's ranges cross (benches/crossings.toml). `make figures` runs the
benches of the datasheet's curves into build/figures, the energy and noise decks from
benches/figures.toml among them, and draws the curves into doc/figures with
doc/figures/curves.py, after installing matplotlib.

`signoff` is a tool this project needs: the project's sign-off command, installed on the
machine and never edited here. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN
means that every failure is listed in signoff/pending with its reason, and it is not a
sign-off.

## Pins

| pin | direction | function |
|---|---|---|
| vinp, vinn | analog in | differential input, common mode 0.7 V |
| vrefp, vrefn, vcm | analog in | references of 1.0 V, 0.4 V and 0.7 V, vrefp and vrefn each through 100 Ohm or less with 100 pF |
| iref | analog in | 2 uA bias current, sunk by the IP |
| clk | in | 8 MHz clock |
| rst_n | in | reset, active low |
| mode6 | in | 6-bit mode when high |
| trim_up[4:0], trim_dn[4:0] | in | comparator trim, bit 4 the sign |
| code[7:0] | out | level crossed; in 6-bit mode code[1:0] are zero |
| dt[7:0] | out | time since the previous sample in 1 us ticks |
| valid | out | one clock high with each sample |
| dir | out | high for an upward crossing |
| overrange | out | input beyond the range while the counter sits at an end |
| vdd, vss | supply | 1.08 to 1.32 V |

## Repository

Benches are plain ngspice decks in benches/, with the trim search in benches/trim.py and
the loop delay over clock phases in benches/loopdelay.py, each a command that simulates its
own decks. Planted faults are patches in tests/faults/, applied by `signoff run` to a copy. The
whole-converter decks run the controller RTL in ngspice's d_cosim through Icarus Verilog.
python/junco_level/record.py compares a converter run with the ideal level-crossing record
of its input (missed and extra crossings, code error, delta-t error).
python/junco_level/rebuild.py rebuilds the input from a record of (code, dt, up) samples by
linear interpolation through the crossed levels and prints SNDR and ENOB at a given frequency
(`python3 -m junco_level.rebuild RECORD --bits 8 --frequency HZ`). Both have their tests in
python/tests/ and their inputs in tests/cases/. model/ holds the real-number SystemVerilog
model of the front end, one module a block, and benches/model.py takes its parameters from
block decks at the corner, times a short transistor deck against it and runs it with the
controller RTL on the SNDR sine. tests/logic/ holds the controller's self-checking bench in
Icarus, which benches/logic.py runs case by case. benches/power.py adds the analog decks of
both modes to the controller's idle power from benches/controller_power.py, which takes the
controller through the stock flow to clock tree synthesis, runs its netlist in Icarus at an
idle input over one periodic refresh interval and reads OpenROAD's report_power.
benches/references.sp prints the reference current and the charge of each kind of step. flow/run.py takes the controller through
the stock OpenROAD flow (`make flow`) and times it at the slow and fast corners. The
datasheet, the trim procedure, the design notes and the design review are in doc/.
