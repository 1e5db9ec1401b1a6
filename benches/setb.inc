* Set B and the enable, as the benches of set A hold them
* EN and the code pins are tied through 10 k to the core supply or to ground, so they follow the
* core supply's ramp from power-up. Every set B output sits at k = 4 (PCODE 0x4444), and each is
* held by its bank's setting source like set A's outputs.
REN VDD EN 10k
RPC0 PCODE0 0 10k
RPC1 PCODE1 0 10k
RPC2 VDD PCODE2 10k
RPC3 PCODE3 0 10k
RPC4 PCODE4 0 10k
RPC5 PCODE5 0 10k
RPC6 VDD PCODE6 10k
RPC7 PCODE7 0 10k
RPC8 PCODE8 0 10k
RPC9 PCODE9 0 10k
RPC10 VDD PCODE10 10k
RPC11 PCODE11 0 10k
RPC12 PCODE12 0 10k
RPC13 PCODE13 0 10k
RPC14 VDD PCODE14 10k
RPC15 PCODE15 0 10k

EPSK1 npsk1 0 sinkset 0 1
RPSK1 npsk1 PSINK1 1k
CPSK1 PSINK1 0 2p
EPSK2 npsk2 0 sinkset 0 1
RPSK2 npsk2 PSINK2 1k
CPSK2 PSINK2 0 2p
EPSR1 npsr1 0 srcset 0 1
RPSR1 npsr1 PSRC1 1k
CPSR1 PSRC1 0 2p
EPSR2 npsr2 0 srcset 0 1
RPSR2 npsr2 PSRC2 1k
CPSR2 PSRC2 0 2p
