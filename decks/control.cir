* cravel control script {{cell}} {{corner}} {{deck}}
*
* Models and netlist are read once, and every pass below changes the
* stimulus, load and gate offsets with alter, so nothing is re-parsed.

.include "{{model_card}}"
.include "{{netlist}}"
.temp {{temperature}}

* KLU ran the small-load passes about twice as fast as the default sparse
* solver, with every crossing time equal to within 1 fs.
.option klu

vvdd VDD 0 {{vdd}}
vvss VSS 0 0
{{drivers}}
xdut {{ports}} {{cell}}
{{ladder}}
cload {{far}} 0 1f

.control
set noaskquit
set numdgt=10
{{passes}}
quit
.endc
.end
