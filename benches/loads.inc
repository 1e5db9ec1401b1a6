* Output loads
* Every output sees a 1 k source resistance and the 2 pF input of a predriver stage.
* Each bank follows one setting source (VSINKSET, VSRCSET), so a sweep moves all four together.
VSINKSET sinkset 0 {vsink_set}
VSRCSET srcset 0 {vsrc_set}

ESK1 nsk1 0 sinkset 0 1
RSK1 nsk1 SINK1 1k
CSK1 SINK1 0 2p
ESK2 nsk2 0 sinkset 0 1
RSK2 nsk2 SINK2 1k
CSK2 SINK2 0 2p
ESK3 nsk3 0 sinkset 0 1
RSK3 nsk3 SINK3 1k
CSK3 SINK3 0 2p
ESK4 nsk4 0 sinkset 0 1
RSK4 nsk4 SINK4 1k
CSK4 SINK4 0 2p

ESR1 nsr1 0 srcset 0 1
RSR1 nsr1 SRC1 1k
CSR1 SRC1 0 2p
ESR2 nsr2 0 srcset 0 1
RSR2 nsr2 SRC2 1k
CSR2 SRC2 0 2p
ESR3 nsr3 0 srcset 0 1
RSR3 nsr3 SRC3 1k
CSR3 SRC3 0 2p
ESR4 nsr4 0 srcset 0 1
RSR4 nsr4 SRC4 1k
CSR4 SRC4 0 2p

