* Set B's loads and the group switches' 5 V inputs, for decks on stoic_bias_b
* Each bit and its complement come from the high supply through 1 k, in place of a level shifter's
* latch. VL0 to VL15 hold the code as 0 or 1 (.param code_psink1 and the like), and a deck can alter them.
REN VDD EN 10k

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

VL0 l0 0 {floor(code_psink1 / 1) - 2 * floor(code_psink1 / 2)}
BB0 b0 0 V={v(l0) * v(VDDH)}
RB0 b0 B0 1k
BBB0 bb0 0 V={(1 - v(l0)) * v(VDDH)}
RBB0 bb0 B0B 1k
VL1 l1 0 {floor(code_psink1 / 2) - 2 * floor(code_psink1 / 4)}
BB1 b1 0 V={v(l1) * v(VDDH)}
RB1 b1 B1 1k
BBB1 bb1 0 V={(1 - v(l1)) * v(VDDH)}
RBB1 bb1 B1B 1k
VL2 l2 0 {floor(code_psink1 / 4) - 2 * floor(code_psink1 / 8)}
BB2 b2 0 V={v(l2) * v(VDDH)}
RB2 b2 B2 1k
BBB2 bb2 0 V={(1 - v(l2)) * v(VDDH)}
RBB2 bb2 B2B 1k
VL3 l3 0 {floor(code_psink1 / 8) - 2 * floor(code_psink1 / 16)}
BB3 b3 0 V={v(l3) * v(VDDH)}
RB3 b3 B3 1k
BBB3 bb3 0 V={(1 - v(l3)) * v(VDDH)}
RBB3 bb3 B3B 1k
VL4 l4 0 {floor(code_psink2 / 1) - 2 * floor(code_psink2 / 2)}
BB4 b4 0 V={v(l4) * v(VDDH)}
RB4 b4 B4 1k
BBB4 bb4 0 V={(1 - v(l4)) * v(VDDH)}
RBB4 bb4 B4B 1k
VL5 l5 0 {floor(code_psink2 / 2) - 2 * floor(code_psink2 / 4)}
BB5 b5 0 V={v(l5) * v(VDDH)}
RB5 b5 B5 1k
BBB5 bb5 0 V={(1 - v(l5)) * v(VDDH)}
RBB5 bb5 B5B 1k
VL6 l6 0 {floor(code_psink2 / 4) - 2 * floor(code_psink2 / 8)}
BB6 b6 0 V={v(l6) * v(VDDH)}
RB6 b6 B6 1k
BBB6 bb6 0 V={(1 - v(l6)) * v(VDDH)}
RBB6 bb6 B6B 1k
VL7 l7 0 {floor(code_psink2 / 8) - 2 * floor(code_psink2 / 16)}
BB7 b7 0 V={v(l7) * v(VDDH)}
RB7 b7 B7 1k
BBB7 bb7 0 V={(1 - v(l7)) * v(VDDH)}
RBB7 bb7 B7B 1k
VL8 l8 0 {floor(code_psrc1 / 1) - 2 * floor(code_psrc1 / 2)}
BB8 b8 0 V={v(l8) * v(VDDH)}
RB8 b8 B8 1k
BBB8 bb8 0 V={(1 - v(l8)) * v(VDDH)}
RBB8 bb8 B8B 1k
VL9 l9 0 {floor(code_psrc1 / 2) - 2 * floor(code_psrc1 / 4)}
BB9 b9 0 V={v(l9) * v(VDDH)}
RB9 b9 B9 1k
BBB9 bb9 0 V={(1 - v(l9)) * v(VDDH)}
RBB9 bb9 B9B 1k
VL10 l10 0 {floor(code_psrc1 / 4) - 2 * floor(code_psrc1 / 8)}
BB10 b10 0 V={v(l10) * v(VDDH)}
RB10 b10 B10 1k
BBB10 bb10 0 V={(1 - v(l10)) * v(VDDH)}
RBB10 bb10 B10B 1k
VL11 l11 0 {floor(code_psrc1 / 8) - 2 * floor(code_psrc1 / 16)}
BB11 b11 0 V={v(l11) * v(VDDH)}
RB11 b11 B11 1k
BBB11 bb11 0 V={(1 - v(l11)) * v(VDDH)}
RBB11 bb11 B11B 1k
VL12 l12 0 {floor(code_psrc2 / 1) - 2 * floor(code_psrc2 / 2)}
BB12 b12 0 V={v(l12) * v(VDDH)}
RB12 b12 B12 1k
BBB12 bb12 0 V={(1 - v(l12)) * v(VDDH)}
RBB12 bb12 B12B 1k
VL13 l13 0 {floor(code_psrc2 / 2) - 2 * floor(code_psrc2 / 4)}
BB13 b13 0 V={v(l13) * v(VDDH)}
RB13 b13 B13 1k
BBB13 bb13 0 V={(1 - v(l13)) * v(VDDH)}
RBB13 bb13 B13B 1k
VL14 l14 0 {floor(code_psrc2 / 4) - 2 * floor(code_psrc2 / 8)}
BB14 b14 0 V={v(l14) * v(VDDH)}
RB14 b14 B14 1k
BBB14 bb14 0 V={(1 - v(l14)) * v(VDDH)}
RBB14 bb14 B14B 1k
VL15 l15 0 {floor(code_psrc2 / 8) - 2 * floor(code_psrc2 / 16)}
BB15 b15 0 V={v(l15) * v(VDDH)}
RB15 b15 B15 1k
BBB15 bb15 0 V={(1 - v(l15)) * v(VDDH)}
RBB15 bb15 B15B 1k
