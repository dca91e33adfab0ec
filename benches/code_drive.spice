* Bench code drivers

* Nine code lines from a sequence node at 1 mV per code, through 1 kohm and 50 fF of wire
.subckt code_drive SEQ CODE8 CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0
BC0 C0S 0 V = {dvdd} * (floor(1000 * v(seq) + 0.5) - 2 * floor((1000 * v(seq) + 0.5) / 2))
BC1 C1S 0 V = {dvdd} * (floor((1000 * v(seq) + 0.5) / 2) - 2 * floor((1000 * v(seq) + 0.5) / 4))
BC2 C2S 0 V = {dvdd} * (floor((1000 * v(seq) + 0.5) / 4) - 2 * floor((1000 * v(seq) + 0.5) / 8))
BC3 C3S 0 V = {dvdd} * (floor((1000 * v(seq) + 0.5) / 8) - 2 * floor((1000 * v(seq) + 0.5) / 16))
BC4 C4S 0 V = {dvdd} * (floor((1000 * v(seq) + 0.5) / 16) - 2 * floor((1000 * v(seq) + 0.5) / 32))
BC5 C5S 0 V = {dvdd} * (floor((1000 * v(seq) + 0.5) / 32) - 2 * floor((1000 * v(seq) + 0.5) / 64))
BC6 C6S 0 V = {dvdd} * (floor((1000 * v(seq) + 0.5) / 64) - 2 * floor((1000 * v(seq) + 0.5) / 128))
BC7 C7S 0 V = {dvdd} * (floor((1000 * v(seq) + 0.5) / 128) - 2 * floor((1000 * v(seq) + 0.5) / 256))
BC8 C8S 0 V = {dvdd} * (floor((1000 * v(seq) + 0.5) / 256) - 2 * floor((1000 * v(seq) + 0.5) / 512))
RC0 C0S CODE0 1k
RC1 C1S CODE1 1k
RC2 C2S CODE2 1k
RC3 C3S CODE3 1k
RC4 C4S CODE4 1k
RC5 C5S CODE5 1k
RC6 C6S CODE6 1k
RC7 C7S CODE7 1k
RC8 C8S CODE8 1k
CC0 CODE0 0 50f
CC1 CODE1 0 50f
CC2 CODE2 0 50f
CC3 CODE3 0 50f
CC4 CODE4 0 50f
CC5 CODE5 0 50f
CC6 CODE6 0 50f
CC7 CODE7 0 50f
CC8 CODE8 0 50f
.ends code_drive

* The 13 switch lines of a code, for benches that bypass the decoder, through 1 kohm and 50 fF of wire
* Half codes round up, so a sweep can visit each code's lines half a code early
.subckt line_drive SEQ THERM0 THERM1 THERM2 THERM3 THERM4 THERM5 THERM6 BIN0 BIN1 BIN2 BIN3 BIN4 BIN5
BT0 T0S 0 V = {dvdd} * u(floor((1000 * v(seq) + 0.6) / 64) - 0.5)
BT1 T1S 0 V = {dvdd} * u(floor((1000 * v(seq) + 0.6) / 64) - 1.5)
BT2 T2S 0 V = {dvdd} * u(floor((1000 * v(seq) + 0.6) / 64) - 2.5)
BT3 T3S 0 V = {dvdd} * u(floor((1000 * v(seq) + 0.6) / 64) - 3.5)
BT4 T4S 0 V = {dvdd} * u(floor((1000 * v(seq) + 0.6) / 64) - 4.5)
BT5 T5S 0 V = {dvdd} * u(floor((1000 * v(seq) + 0.6) / 64) - 5.5)
BT6 T6S 0 V = {dvdd} * u(floor((1000 * v(seq) + 0.6) / 64) - 6.5)
BB0 B0S 0 V = {dvdd} * (floor(1000 * v(seq) + 0.6) - 2 * floor((1000 * v(seq) + 0.6) / 2))
BB1 B1S 0 V = {dvdd} * (floor((1000 * v(seq) + 0.6) / 2) - 2 * floor((1000 * v(seq) + 0.6) / 4))
BB2 B2S 0 V = {dvdd} * (floor((1000 * v(seq) + 0.6) / 4) - 2 * floor((1000 * v(seq) + 0.6) / 8))
BB3 B3S 0 V = {dvdd} * (floor((1000 * v(seq) + 0.6) / 8) - 2 * floor((1000 * v(seq) + 0.6) / 16))
BB4 B4S 0 V = {dvdd} * (floor((1000 * v(seq) + 0.6) / 16) - 2 * floor((1000 * v(seq) + 0.6) / 32))
BB5 B5S 0 V = {dvdd} * (floor((1000 * v(seq) + 0.6) / 32) - 2 * floor((1000 * v(seq) + 0.6) / 64))
RT0 T0S THERM0 1k
RT1 T1S THERM1 1k
RT2 T2S THERM2 1k
RT3 T3S THERM3 1k
RT4 T4S THERM4 1k
RT5 T5S THERM5 1k
RT6 T6S THERM6 1k
RB0 B0S BIN0 1k
RB1 B1S BIN1 1k
RB2 B2S BIN2 1k
RB3 B3S BIN3 1k
RB4 B4S BIN4 1k
RB5 B5S BIN5 1k
CT0 THERM0 0 50f
CT1 THERM1 0 50f
CT2 THERM2 0 50f
CT3 THERM3 0 50f
CT4 THERM4 0 50f
CT5 THERM5 0 50f
CT6 THERM6 0 50f
CB0 BIN0 0 50f
CB1 BIN1 0 50f
CB2 BIN2 0 50f
CB3 BIN3 0 50f
CB4 BIN4 0 50f
CB5 BIN5 0 50f
.ends line_drive
