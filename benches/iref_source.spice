* ------------------------------------------------------------------------------
* iref_source.spice
* Bench reference current with a real compliance
* ------------------------------------------------------------------------------

* A reference output is a PMOS drain, which delivers its 10 uA only while it
* has headroom to VDD. An ideal source would force IREF above VDD during the
* supply ramp and power the bias cascodes through it. The current falls to
* zero with the headroom, over about 0.3 V, and is within 1e-7 of 10 uA at
* the 1.7 V or more that the master leaves it.
.subckt iref_source VDD VSS IREF
BREF  VDD  IREF I = 10u * (1 - exp(-max(v(VDD, IREF), 0) / 0.1))

* pad, protection and routing of the reference pin
CPIN  IREF VSS  1p
.ends iref_source
