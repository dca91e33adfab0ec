* Runlad DVDD-present detector

.subckt dvdd_detect DVDD DVOK AVDD VSS
XMD1 SENSE DVDD VSS VSS sg13_hv_nmos w=0.8u l=1u ng=1 ; trips near 0.8 V against 2 uA of load
XMD2 SENSE VSS AVDD AVDD sg13_hv_pmos w=0.3u l=30u ng=1 ; 1 uA load, the only current with DVDD up
XMD3 HYST DET_A AVDD AVDD sg13_hv_pmos w=0.3u l=0.5u ng=1 ; adds the second load while DVOK is low
XMD4 SENSE VSS HYST AVDD sg13_hv_pmos w=0.3u l=30u ng=1 ; second 1 uA load, sets the hysteresis
XMD5 DET_A SENSE AVDD AVDD sg13_hv_pmos w=0.3u l=2u ng=1 ; long to limit crowbar current on a slow ramp
XMD6 DET_A SENSE VSS VSS sg13_hv_nmos w=0.3u l=2u ng=1 ; long to limit crowbar current on a slow ramp
XMD7 DET_B DET_A AVDD AVDD sg13_hv_pmos w=1u l=0.5u ng=1 ; buffer stage
XMD8 DET_B DET_A VSS VSS sg13_hv_nmos w=0.5u l=0.6u ng=1 ; buffer stage
XMD9 DVOK DET_B AVDD AVDD sg13_hv_pmos w=4u l=0.5u ng=1 ; drives DVOK of all 14 legs
XMD10 DVOK DET_B VSS VSS sg13_hv_nmos w=2u l=0.6u ng=1 ; drives DVOK of all 14 legs
.ends dvdd_detect
