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

* Step pacers. Each pair of isolated 1 pF capacitors follows a sine and a
* cosine of the period on its period node, ps as volts, while its envelope
* is 1. Their truncation error holds the step to about a quarter of the
* period there, and the transistor and parasitic charges set none, because
* they lie far below chgtol. An edge pacer stops once the far end of the
* wire is within 5 % of the rail its edge drives it to. trtol=3 keeps the
* paced step from being rejected every few points, as it was at 7.
.option trtol=3
vpace_rising pace_rising 0 pwl(0 0 1n 0)
vpace_falling pace_falling 0 pwl(0 0 1n 0)
vpace_edge_period pace_edge_period 0 1
bpace_edge_sin pace_edge_sin 0 v = 10 + {{edge_envelope}}*sin(6.283185307*time*1e12/v(pace_edge_period))
cpace_edge_sin pace_edge_sin 0 1p
bpace_edge_cos pace_edge_cos 0 v = 10 + {{edge_envelope}}*cos(6.283185307*time*1e12/v(pace_edge_period))
cpace_edge_cos pace_edge_cos 0 1p
vpace_input pace_input 0 pwl(0 0 1n 0)
vpace_input_period pace_input_period 0 1
bpace_input_sin pace_input_sin 0 v = 10 + v(pace_input)*sin(6.283185307*time*1e12/v(pace_input_period))
cpace_input_sin pace_input_sin 0 1p
bpace_input_cos pace_input_cos 0 v = 10 + v(pace_input)*cos(6.283185307*time*1e12/v(pace_input_period))
cpace_input_cos pace_input_cos 0 1p
vpace_slow pace_slow 0 pwl(0 0 1n 0)
vpace_slow_period pace_slow_period 0 1
bpace_slow_sin pace_slow_sin 0 v = 10 + v(pace_slow)*sin(6.283185307*time*1e12/v(pace_slow_period))
cpace_slow_sin pace_slow_sin 0 1p
bpace_slow_cos pace_slow_cos 0 v = 10 + v(pace_slow)*cos(6.283185307*time*1e12/v(pace_slow_period))
cpace_slow_cos pace_slow_cos 0 1p

.control
set noaskquit
set numdgt=10
{{passes}}
quit
.endc
.end
