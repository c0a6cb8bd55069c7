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

| block | view | file |
|---|---|---|
| ota | xschem | xschem/ota.sch |
| reset_switch | xschem | xschem/reset_switch.sch |
| comparator | xschem | xschem/comparator.sch |
| bias | xschem | xschem/bias.sch |
| dac_unit, dac_fine, rstring, input_switch | xschem | xschem/*.sch |
| cdac, frontend, junco_level | SPICE | spice/*.sp |
| controller | SystemVerilog | rtl/controller.sv |

The schematics are generated from one device table a cell in xschem/draw/
(`make schematics`), and say so on the sheet.

## Results

RESULTS_TABLE

## Use

Two commands do everything on a fresh machine of this kind (ngspice, Icarus Verilog,
xschem, the IHP SG13G2 kit under `$PDK_ROOT` and `signoff` on the path). The first runs
the whole converter at the typical corner from power-up and prints its codes and delta-t:

    make function

The second is the test command that CI calls. It builds the netlists and the controller,
runs `signoff run` on every configuration in signoff/, runs the measurement's own tests
and prints the open items:

    make check

`signoff` is a tool this project needs: the project's sign-off command, installed on the
machine and never edited here. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN
means that every failure is listed in signoff/pending with its reason, and it is not a
sign-off.

## Pins

| pin | direction | function |
|---|---|---|
| vinp, vinn | analog in | differential input, common mode 0.7 V |
| vrefp, vrefn, vcm | analog in | references of 1.0 V, 0.4 V and 0.7 V |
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

Benches are plain ngspice decks in benches/, with the trim search in benches/trim.py. The
whole-converter decks run the controller RTL in ngspice's d_cosim through Icarus Verilog.
python/junco_level/record.py compares a converter run with the ideal level-crossing record
of its input (missed and extra crossings, code error, delta-t error), with its tests in
python/tests/ and their inputs in tests/cases/. Design notes and the design review are in
doc/.
