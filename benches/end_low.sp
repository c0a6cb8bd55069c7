junco-level at -0.5 V idle, the power-up walk down and the refresh after it

.include ../spice/junco_level.sp
.include harness.sp

* -0.5 V lies 0.33 LSB above the level of code 21, so the walk stops at code 22 with the
* residue 0.33 LSB inside the down threshold
* the refresh after the walk comes 22.5 us after its last step, at an idle input
.param idle=-0.5 finish=100u
.include end_idle.sp
.end
