* Bench code drivers

* Nine code lines from a sequence node at 1 mV per code, through 1 kohm and 50 fF of wire
* Step the sequence node in 1 ps, not 1 ns: a slower ramp passes through every code in
* between, flips the low lines hundreds of times and costs thousands of timesteps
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
