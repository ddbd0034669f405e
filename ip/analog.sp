* Analog part of postcoilregulator
.include rectifier.sp
.include buck.sp
.include core.sp

.subckt analog COILP COILN VRECT LX VOUT VSS PH1 PH2 SKIP ABOVE
xrect COILP COILN VRECT VSS rectifier
xbuck PH1 PH2 SKIP VRECT LX VOUT VSS buck
xcore VOUT PH2 ABOVE VSS core
.ends analog
