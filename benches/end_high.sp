junco-level near full scale, the power-up walk up and the refresh after it

.include ../spice/junco_level.sp
.include harness.sp

* 0.9 LSB above the level of code 251, so the walk stops there with the residue 0.1 LSB
* inside the up threshold
* the refresh after the walk comes 22.5 us after its last step, at an idle input
.param idle={(251-128+0.9)*0.6/128} finish=115u
.include end_idle.sp
.end
