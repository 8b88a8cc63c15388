* the verilog-a model in the place of the whole filter's netlist
.subckt musbiquad vdd vss in vcm iref en code4 code3 code2 code1 code0 lp bp
ndut vdd vss in vcm iref en code4 code3 code2 code1 code0 lp bp musbiquad_model
.ends musbiquad
