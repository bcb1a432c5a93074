* two subcircuits, the second one's pins over a continuation line

.subckt level_shifter_wide in out outb vdd vddl vss vddio
.ends level_shifter_wide

.SUBCKT level_shifter in out outb
+ vdd vddl vss w=1 l=0.5
.ends level_shifter
