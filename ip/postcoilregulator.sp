* postcoilregulator
.include analog.sp

.subckt postcoilregulator COILP COILN VRECT LX VOUT VSS PH1 PH2 TEST TRIP
xanalog COILP COILN VRECT LX VOUT VSS PH1 PH2 SKIP ABOVE analog
xcontrol ABOVE PH1 TEST SKIP TRIP VOUT VSS control
.ends postcoilregulator
