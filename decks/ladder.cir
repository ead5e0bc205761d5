* cravel bare wire ladder
*
* Forty equal sections, series R then shunt C, driven by a fast ramp. The
* section values are set by alter in each pass.

vstep l0 0 pwl(0 0 1n 0)
{{ladder}}

.control
set noaskquit
set numdgt=10
{{passes}}
quit
.endc
.end
