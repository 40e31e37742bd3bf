* Test input for the LEF flow: the ports of the cell block drawn by tests/cases/make_port_gds.py
.subckt block vdd vss out
.ends block
