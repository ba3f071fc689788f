* ------------------------------------------------------------------------------
* mux.spice
* Four-input read multiplexer to the buffer
* ------------------------------------------------------------------------------

.subckt mux VDD VSS VDDD IN0 IN1 IN2 IN3 OUT SEL0 SEL1 SEL2 SEL3

* ---------------------------------------------------------------- level shifters
XLS0  VDD VSS VDDD SEL0 rd0 rdb0 lvlshift
XLS1  VDD VSS VDDD SEL1 rd1 rdb1 lvlshift
XLS2  VDD VSS VDDD SEL2 rd2 rdb2 lvlshift
XLS3  VDD VSS VDDD SEL3 rd3 rdb3 lvlshift

* ---------------------------------------------------------------- read legs
XLEG0 VDD VSS IN0 OUT rd0 rdb0 read_leg
XLEG1 VDD VSS IN1 OUT rd1 rdb1 read_leg
XLEG2 VDD VSS IN2 OUT rd2 rdb2 read_leg
XLEG3 VDD VSS IN3 OUT rd3 rdb3 read_leg

* ---------------------------------------------------------------- estimated wire loads
* The legs sit in a row at the buffer's input and the SHO wires span the
* distance to the cores, so OUT is about 120 um of Metal2 with its neighbours.
CW_OUT OUT VSS 15f

.ends mux
