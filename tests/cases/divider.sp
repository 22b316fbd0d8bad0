resistor divider for the ngspice session tests
v1 top 0 1
r1 top mid 1k
r2 mid 0 1k
.end
