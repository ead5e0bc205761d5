* cravel timed path {{design}}, library {{library}}, corner {{corner}}, {{step}} ps maximum step
*
* Both cells are read from their own netlists, and each wire is the 40-section
* ladder of the characterisation between its driver pin and its sink pin.

.include "{{model_card}}"
{{includes}}
.temp {{temperature}}
.option klu

vvdd VDD 0 {{vdd}}
vvss VSS 0 0
{{drivers}}

* Cells
{{instances}}

* Wires
{{ladders}}

* Load
{{loads}}

.control
set noaskquit
set numdgt=10
delete all
save {{saved}}
tran {{step}}p {{stop}}p 0 {{step}}p uic
{{measures}}
let tend = time[length(time)-1]
echo "CRAVEL BEGIN path" >> results.txt
{{prints}}
print tend >> results.txt
echo "CRAVEL END path" >> results.txt
quit
.endc
.end
