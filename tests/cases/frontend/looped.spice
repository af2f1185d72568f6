* a subcircuit that calls itself, which no walk can finish
.subckt frontend VIN IBIAS RST VRST VOUT VDD VSS
Xloop VIN VSS loop
.ends frontend
.subckt loop A B
Xinner A B loop
.ends loop
