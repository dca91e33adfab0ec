* Runlad top level

* Analog part, driven by the 13 decoder lines
.subckt runlad_analog THERM0 THERM1 THERM2 THERM3 THERM4 THERM5 THERM6 BIN0 BIN1 BIN2 BIN3 BIN4 BIN5
+ VREFIN VOUT AVDD DVDD VSS
Xbias IB_REF IB_OUT AVDD VSS bias
* VFB is tied to VREFB here, at the ladder, so the buffer senses the rail where the legs take it
Xrefbuf VREFIN VREFB VREFB IB_REF AVDD VSS refbuf
Xcore THERM0 THERM1 THERM2 THERM3 THERM4 THERM5 THERM6 BIN0 BIN1 BIN2 BIN3 BIN4 BIN5
+ VLAD VREFB AVDD DVDD VSS runlad_core
XCVLAD VLAD VSS cparasitic C=60f ; VLAD route to the output buffer, about 300 um
Xoutbuf VLAD VOUT VOUT IB_OUT AVDD VSS outbuf
.ends runlad_analog

* Whole converter with the registered decoder
.subckt runlad AVDD DVDD VSS VREFIN CODE8 CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 LOAD CLK RST_N VOUT
Xdecoder CLK LOAD RST_N CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 CODE8
+ THERM0 THERM1 THERM2 THERM3 THERM4 THERM5 THERM6 BIN0 BIN1 BIN2 BIN3 BIN4 BIN5 DVDD VSS decoder
Xanalog THERM0 THERM1 THERM2 THERM3 THERM4 THERM5 THERM6 BIN0 BIN1 BIN2 BIN3 BIN4 BIN5
+ VREFIN VOUT AVDD DVDD VSS runlad_analog
.ends runlad

