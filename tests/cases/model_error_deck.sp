Deliberately broken deck: the resistor has no value, so ngspice must stop
R1 a 0
V1 a 0 1
.control
op
wrdata point.txt v(a)
.endc
.end
