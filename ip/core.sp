* Core: set-point and latch
.subckt core VOUT PH2 ABOVE VSS
xsp VOUT ALPHA XI VSS setpoint
xla ALPHA XI PH2 ABOVE VOUT VSS latch
.ends core
