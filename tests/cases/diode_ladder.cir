* diode ladder of 1024 sections and a divider, restarted from its own operating point
v1 a 0 dc 2
rtop a mid 1k
rbottom mid 0 1k
xladder a end quarter4

.subckt section in out
r1 in out 1k
d1 out 0 dmod
.ends
.subckt quarter1 in out
x1 in n1 section
x2 n1 n2 section
x3 n2 n3 section
x4 n3 out section
.ends
.subckt quarter2 in out
x1 in n1 quarter1
x2 n1 n2 quarter1
x3 n2 n3 quarter1
x4 n3 out quarter1
.ends
.subckt quarter3 in out
x1 in n1 quarter2
x2 n1 n2 quarter2
x3 n2 n3 quarter2
x4 n3 out quarter2
.ends
.subckt quarter4 in out
x1 in n1 quarter3
x2 n1 n2 quarter3
x3 n2 n3 quarter3
x4 n3 out quarter3
.ends
.model dmod d is=1e-14 n=1

.control
set num_threads=1
op
print v(end) v(mid) > first.txt
rusage totiter > first_iterations.txt
print all > nodes.txt
shell tclsh RESTART diode_ladder.cir nodes.txt restart.cir
source restart.cir
op
print v(end) v(mid) > second.txt
rusage totiter > second_iterations.txt
.endc
.end
