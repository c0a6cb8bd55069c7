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
on the four configurations at commit 0ec2f1e), unless a row names another run. In every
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
| loop delay, 8-bit mode, eight clock phases at three code places | 1 us or less | 0.665 us | slow_hot, 137 to 136, phase 3 | extracted core | met |
| window threshold error after trim, 8-bit mode | 2.3 mV or less | 1.95 mV | fast_hot, sample 6 | extracted core | met |
| trim step, input-referred | 1.5 mV or less | 0.773 mV | slow_cold, sample 4 | extracted core | met |
| trim range less untrimmed offset | 0 mV or more | 5.71 mV | fast_hot, sample 7 | extracted core | met |
| triangle centred at 480 mV, missed and extra crossings | 0 | 0 | every corner | extracted core | met |
| triangle, delta-t error | 1 period or less | 0.75 | every corner | extracted core | met |
| droop over 200 us, 8 samples at typ | 0.25 LSB or less | 0.0212 LSB | typ, sample 4 | extracted core | met |
| droop over 200 us, 8 samples at the other corners | 0.25 LSB or less | 0.0624 LSB | fast_hot, sample 2 | extracted core | met |
| droop over 200 us, 30 samples at fast_hot and slow_cold | 0.25 LSB or less | 0.114 LSB | fast_hot, sample 26 | extracted core | met, `make mismatch30` |
| threshold error after trim, 30 samples at fast_hot and slow_cold | 2.3 mV or less | 2.10 mV | fast_hot, sample 26 | extracted core | met in 59 of 60 runs, `make mismatch30` |
| static power of the whole IP, 8-bit mode | 160 uW or less | 130.9 uW | typ | extracted core and controller netlist | met |
| static power of the whole IP, 6-bit mode | 160 uW or less | 129.5 uW | typ | extracted core and controller netlist | met |
| model SNDR, -1 dBFS 100 Hz, 8-bit mode | 44 dB or more | 60.9 dB | slow_hot | model, exact and equal thresholds | met |
| model loop delay against the transistors' | 15 % or less | 1.78 % | slow_cold | model and extracted core | met |
| function from power-up, code error | 1 LSB or less | 0 | typ | extracted core | met |
| function, missed and extra crossings | 0 | 0 | typ | extracted core | met |
| OTA phase margin, reset and tracking | 60 deg or more | 71.4 deg | fast_hot | extracted OTA and switch | met |
| CMFB phase margin | 45 deg or more | 66.9 deg | fast_hot | extracted OTA and switch | met |
| controller bench, failures | 0 | 0 | 37 cases | logic, Icarus | met |
| controller reset, unknown outputs | 0 | 0 | | logic, Icarus | met |
| flow setup and hold slack, slow corner | 0 ns or more | 9.66 and 0.326 ns | 1.08 V, 125 C | routed netlist | met |
| flow setup and hold slack, fast corner | 0 ns or more | 9.86 and 0.107 ns | 1.32 V, -40 C | routed netlist | met |
| flow route violations | 0 | 0 | | routed netlist | met |
| OTA alone, tracking phase margin | 60 deg or more | 86.7 deg | fast_hot | extracted | met |
| reset switch alone, droop | 0.25 LSB or less | 0.127 LSB | fast_hot, sample 7 | extracted | met |
| comparator alone, trim step | 1.5 mV or less | 0.773 mV | slow_cold, sample 4 | extracted | met |
| loop delay, 6-bit mode, three code places (stretch) | 0.5 us or less | 0.566 us | slow_hot, 132 to 128, phase 2 | extracted core | missed |
| model ENOB (stretch) | 8 bits or more | 9.83 bits | slow_hot | model, exact and equal thresholds | missed with the thresholds 2.3 mV out in opposite directions |

The rows of the OTA, reset switch and comparator alone come from their own configurations
in the same run. The 30-sample rows come from `make mismatch30` on 2026-12-24 at commit
10abc59 (trim and droop at fast_hot and slow_cold with 30 mismatch samples, the present
string and ladder, and the threshold decks' step then allowed to grow to 500 ns). One trim
run of the 60, fast_hot sample 18, stopped on a time step too small and has no figure; the
design notes give the runs and the stop. The loop-delay rows take the worst step of three
code places in each mode (8-bit codes 128 and 129, 136 and 137, 143 and 144, 6-bit codes
128 and 132, 136 and 140, 140 and 144). The triangle is centred at 480 mV, so its peaks
pass a 6-bit level by 0.6 and 0.4 LSB. The model rows take exact, equal thresholds. With
the up threshold 2.3 mV high and the down threshold 2.3 mV low, the limit of the threshold
row, the model at slow_hot gave 48.5 dB and 7.77 bits, which misses the ENOB stretch row.
That run took the model program and block parameters of `signoff sim signoff/junco.toml
model --corner slow_hot` on 2026-12-24 at commit 812083d and changed only the offsets and
trims. The design notes give both patterns.

At an idle input the IP draws 130.9 uW at typ in 8-bit mode: 113.3 uW from the analog
supply, 2.8 uW from vrefp and 14.7 uW in the controller, whose flops are clocked only
where their state can change. vrefn and vcm sink current, and a source that sinks current
counts zero. The string and the window ladder draw 2.8 uA from the references.
doc/datasheet.rst gives power by part and mode, and the reference current as static
current and as charge per step.

The project's own rows hold findings of the design review in the same run: the residue
changes sign at code 149 for +100 mV (typ), the summing-node common mode is within 5.02 mV
of vcm when the reset switches first open (fast_hot), a sample that starts the periodic
refresh is settled within 0.079 LSB when the array parks (fast_hot), the summed dt of the
triangle record stays within 0.625 tick of the time between its samples (every corner),
the function record holds one refresh at an idle input of +302 mV (typ), and idle inputs
of -0.5 V and near full scale give no missed or extra crossing through the refresh after
the power-up walk (slow_cold, and fast_hot near full scale). The four planted faults are
caught: a DAC unit of the wrong width by the mapping row (code 147), a thermometer unit
wired to the next unit's switch by the model's SNDR (27.9 dB), a walk rule that counts
closely spaced steps by the controller bench (5204 failures), and a swapped pair drain in
the OTA layout by LVS. Open items are listed in signoff/pending.

Every configuration, the converter's included, ended in SIGNOFF PASS. The run took 1314 s
of wall time and 141 CPU-minutes on 8 cores, which `.ci/run` prints at its end, so it needs
a little over an hour on two cores within CI's two hours. The converter's spec check took
1070 s and its planted faults 236 s, with the drawn cells' configurations running beside
it at a low priority. doc/design_notes.rst gives the breakdown by bench.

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
| rst_n | in | reset, active low, asserted at once and released through two flops on clk |
| mode6 | in | 6-bit mode when high |
| trim_up[4:0], trim_dn[4:0] | in | comparator trim, bit 4 the sign |
| code[7:0] | out | level crossed; in 6-bit mode code[1:0] are zero |
| dt[7:0] | out | time since the previous sample in 1 us ticks |
| valid | out | one clock high with each sample |
| dir | out | high for an upward crossing |
| overrange | out | input beyond the range while the counter sits at an end |
| vdd, vss | supply | 1.08 to 1.32 V |

## Repository

Benches are plain ngspice decks in benches/, with the trim search in benches/trim.py, the
loop delay over clock phases at three code places in each mode in benches/loopdelay.py and
the droop of three codes held in turn in one transient in benches/droop.py, each a command
that simulates its own decks. Planted faults are patches in tests/faults/, applied by `signoff run` to a copy. The
whole-converter decks run the controller RTL in ngspice's d_cosim through Icarus Verilog.
python/junco_level/record.py compares a converter run with the ideal level-crossing record
of its input (missed and extra crossings, code error, delta-t error).
python/junco_level/rebuild.py rebuilds the input from a record of (code, dt, up) samples by
linear interpolation through the crossed levels and prints SNDR and ENOB at a given frequency
(`python3 -m junco_level.rebuild RECORD --bits 8 --frequency HZ`). Both have their tests in
python/tests/ and their inputs in tests/cases/. model/ holds the real-number SystemVerilog
model of the front end, one module a block, and benches/model.py takes its parameters from
block decks at the corner, times a short transistor deck against it at the loop-delay
bench's three code places and runs it with the controller RTL on the SNDR sine. tests/logic/ holds the controller's self-checking bench in
Icarus, which benches/logic.py runs case by case, with eight cases that release rst_n at
eight offsets across one clock and must give the same outputs. benches/power.py adds the analog decks of
both modes to the controller's idle power from benches/controller_power.py, which takes the
controller through the stock flow to clock tree synthesis, runs its netlist in Icarus at an
idle input over one periodic refresh interval and reads OpenROAD's report_power.
benches/references.sp prints the reference current and the charge of each kind of step. flow/run.py takes the controller through
the stock OpenROAD flow (`make flow`) and times it at the slow and fast corners. The
datasheet, the trim procedure, the design notes and the design review are in doc/.
