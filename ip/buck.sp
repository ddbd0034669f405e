* Pulse-skipping buck, switching path
.subckt buck PH1 PH2 SKIP VRECT LX VOUT VSS

* level shifters
XLS1 PH1 P1 P1B VRECT VSS levelshift
XLS2 PH2 P2 P2B VRECT VSS levelshift
XLS3 SKIP S SB VRECT VSS levelshift

* cycle gate
XGATE P1 P2 S SB HSG Z HSIN LSEN ZEN DEN VRECT VSS gate

* gate drivers
XDRVH HSIN HSG VRECT VSS driver
XDRVL LSEN LSG VRECT VSS driver

* switches and zero-current detector
XPWR HSG LSG DEN VRECT LX VOUT VSS powerstage
XZCD LX LSG ZEN Z VRECT VSS zcd
.ends
