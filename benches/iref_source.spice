* ------------------------------------------------------------------------------
* iref_source.spice
* Bench reference current with a real compliance
* ------------------------------------------------------------------------------

* A reference output is a PMOS drain, which delivers its 10 uA only while it
* has headroom to VDD. An ideal source would force IREF above VDD during the
* supply ramp and power the bias cascodes through it. The current follows a
* smooth step in the headroom, half at 0.3 V, and is within 1e-12 of 10 uA at
* the 1.7 V or more that the master leaves it.
.subckt iref_source VDD VSS IREF
BREF  VDD  IREF I = 5u * (1 + tanh((v(VDD, IREF) - 0.3) / 0.1))

* pad, protection and routing of the reference pin
CPIN  IREF VSS  1p
.ends iref_source
