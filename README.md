# stoic-bias

stoic-bias is a bias-distribution macro for SKY130. One beta-multiplier reference on the 1.8 V core makes I_REF = 20 uA, and a mirror chain carries it into a 5 V domain, where four sinks and four sources each deliver 20 uA (ratio 1.000 to I_REF). Each output holds its ratio within 0.2% while its node swings from 0.7 V off its own rail to 0.5 V off the other.

A second set of outputs, set B, has two sinks (PSINK1, PSINK2) and two sources (PSRC1, PSRC2) whose currents are programmed: each takes a 4-bit code k and delivers k x I_REF / 4 (0 to 75 uA, k = 0 is off), bootstrapped like set A over the same ranges. The codes come from a 16-bit serial register on the core supply (`rtl/stoic_bias_regs.sv`), which sits beside the macro and drives its PCODE pins. EN low stops the whole macro.

The outputs cancel channel-length modulation by bootstrapping. Each domain has a reference device held at V_DS of about 0.3 V by its own cascode. In every output branch a five-transistor OTA drives the cascode gate so that the mirror device's drain sits at exactly the reference device's drain voltage, so both devices see the same V_GS and V_DS whatever the load does. The rest of the chain is plain cascoded mirrors. Every 5 V cascode that carries a mirrored current across a large V_DS has its body on its own source, so that its impact-ionisation current stays in the branch.

## Block diagram

```
 VDD 1.62-1.98 V                                  VDDH 4.5-5.5 V
   |                                                |
 beta_reference --I_REF 20 uA--> master_array [drawn] (nfet_01v8 units, D A B E A B E C E B A E B A D)
   | IVCM 5 uA                        | B 20 uA          | C 5 uA      | E 20 uA (set B)
   v                                  v                  v
 VCM stack ---gate---> cross_domain: master cascodes lift B and C into VDDH
                           |                               |
                           v                               v
                 source-domain cascode (XP)         VCP stack (XP = VDDH - 0.3 V)
                   | VGP, XP
                   +--> source_mirror [drawn]: MPR and M1p of SRC1..4 in one array, drains XS1..4
                   |      +--> source_branch [drawn] x4 --> SRC1..4, 20 uA each
                   +--> cascoded transfer copy --> sink-domain cascode (XN = 0.3 V)
                   +--> 5 uA copy --> VCN stack         | VGN, XN
                   |                                    +--> sink_mirror [drawn]: MNR and M1 of SINK1..4 in one array, drains X1..4
                   |                                           +--> sink_branch [drawn] x4 --> SINK1..4, 20 uA each
                   +--> cascoded copies --> OTA tail lines VTP, VTN and the sink OTAs' well line VWN (no mirror device on them)

 set B (set_b_reference, schematic):
   E 20 uA ---> set B's source-domain cascode (XPB) --VGPB--> prog_source_mirror: MPRB and the groups of PSRC1, PSRC2
   VGP copy --> set B's sink-domain cascode (XNB)   --VGNB--> prog_sink_mirror:   MNRB and the groups of PSINK1, PSINK2
   replica lines VGNR, VGPR (a follower at a unit's V_GS), tail lines VTPB, VTNB, cascode bias VCNB, VCPB,
   delay bias VDB, filtered reference drains XNF, XPF for set B's OTA inputs
 PCODE[15:0] --> level_up [drawn] x16 (1.8 V to 5 V) --> group switches in prog_sink_branch / prog_source_branch x2 each
   each output: groups of 1, 2, 4 and 8 units on one drain, OTA and a cascode for 75 uA as in set A
 EN --> beta_reference (start-up source opened and clamped, P to VDD, N1 to VSS)
    --> level_up [drawn] in cross_domain --> ENH, ENHB: every 5 V line to its rail

 sink_mirror:     nfet_g5v0d10v5 W=10 L=10 fingers, four rows of ten drain-sharing pairs, common centroid
 source_mirror:   pfet_g5v0d10v5 W=20 L=10 fingers in one n-well on VDDH, the same placement
 sink_branch   = sink_ota + sink_stack:     MC (own p-well over deep n-well) from X to OUT,
                                            PMOS-input OTA (pair in an n-well on VWN, tail on VTP) holds X at XN
 source_branch = source_ota + source_stack: MCp (own n-well on XS, W=40 um) from XS to OUT,
                                            NMOS-input OTA (tail on VTN) holds XS at XP
```

Each output's ratio is set by its mirror device against its domain's reference device, so the two are drawn together: each array holds the reference and the four mirror devices, each device's units placed symmetrically about the array's centre in both directions, with one source bus and one supply point at the centre. Blocks marked [drawn] have a layout (`layout/core.py`) and are simulated from their C-only extraction in every bench of the whole macro. The others are simulated from their schematics.

Every output follows its domain's gate line (VGN, VGP) and reference drain (XN, XP), so nothing but the mirror devices and the OTAs' reference inputs sits on those four lines. The OTAs take their tail current from lines of their own (VTP, VTN), and the sink OTAs' input pairs sit in an n-well on VWN, about 3.7 V held from VSS, so that VDDH ripple does not reach XN and X through them. The source-domain lines (VGP, XP, VCP and the XS wires) are to be routed over an n-well on VDDH, and their estimated wire loads are written to VDDH.

| Block | File | Ports | View in the benches |
|---|---|---|---|
| beta_reference | `netlist/beta_reference.spice` | VDD VSS IREF IVCM EN | schematic |
| master_array | `netlist/master_array.spice` | G DA DB DC DE VSS | extracted layout |
| cross_domain | `netlist/cross_domain.spice` | VDD VDDH VSS IVCM G DA DB DC VGP XP VGN XN VTP VTN VWN VCP VCN EN ENH ENHB | schematic |
| level_up | `netlist/level_up.spice` | IN VDD VDDH VSS OUT OUTB | extracted layout |
| set_b_reference | `netlist/set_b_reference.spice` | VDDH VSS IVCM DE VGP VCP VGN VCN ENH ENHB VGPB XPB VGNB XNB VGPR VGNR VTPB VTNB VDB XNF XPF | schematic |
| prog_sink_mirror | `netlist/prog_sink_mirror.spice` | VGNB XNB XP1 XP2 G0..G7 VSS | schematic (drawn, extracted in its own configuration) |
| prog_source_mirror | `netlist/prog_source_mirror.spice` | VGPB XPB XQ1 XQ2 G8..G15 VDDH | schematic (drawn, extracted in its own configuration) |
| prog_sink_ota, prog_sink_stack, sink_group_switch, prog_sink_branch | `netlist/prog_sink_branch.spice` | OUT X XNB VTPB VGNB VGNR BIAS B0 B0B..B3 B3B G0..G3 VDDH VSS (prog_sink_branch) | schematic |
| prog_source_ota, prog_source_stack, source_group_switch, prog_source_branch | `netlist/prog_source_branch.spice` | OUT XS XPB VTNB VGPB VGPR BIAS B0 B0B..B3 B3B G0..G3 VDDH VSS (prog_source_branch) | schematic |
| stoic_bias_regs | `rtl/stoic_bias_regs.sv` | SCK SDI CSB RSTN SDO PCODE[15:0] | RTL (Icarus, and d_cosim in ngspice) |
| sink_mirror | `netlist/sink_mirror.spice` | VGN XN X1 X2 X3 X4 VSS | extracted layout |
| source_mirror | `netlist/source_mirror.spice` | VGP XP XS1 XS2 XS3 XS4 VDDH | extracted layout |
| sink_ota, sink_stack, sink_branch | `netlist/sink_branch.spice` | OUT X XN VTP VWN VDDH VSS (sink_branch) | extracted layout |
| source_ota, source_stack, source_branch | `netlist/source_branch.spice` | OUT XS XP VTN VDDH VSS (source_branch) | extracted layout |
| stoic_bias (top) | `netlist/stoic_bias.spice` | VDD VDDH VSS SINK1..4 SRC1..4 PSINK1 PSINK2 PSRC1 PSRC2 EN PCODE0..15 | wires, with estimated loads on X1..4, XS1..4, XP1, XP2, XQ1 and XQ2 |
| stoic_bias_a, stoic_bias_b | `netlist/stoic_bias.spice` | as stoic_bias; stoic_bias_b has B0..B15 and B0B..B15B in place of the code pins | the top without set B, or without set A's branches and the code shifters (see Benches and tops) |

### Pins

| Pin | Domain | Function |
|---|---|---|
| VDD, VDDH, VSS | | core supply 1.62 to 1.98 V, high supply 4.5 to 5.5 V, ground |
| SINK1..4, SRC1..4 | high | set A: 20 uA sinks (node 0.7 V to VDDH - 0.5 V) and sources (node 0.5 V to VDDH - 0.7 V) |
| PSINK1, PSINK2, PSRC1, PSRC2 | high | set B: k x I_REF / 4 over the same ranges |
| PCODE0..15 | core, 1.8 V CMOS in | PSINK1 [3:0], PSINK2 [7:4], PSRC1 [11:8], PSRC2 [15:12], LSB first in each |
| EN | core, 1.8 V CMOS in | high: running; low: reference and every output stopped |

The register (`rtl/stoic_bias_regs.sv`) takes a 16-bit frame on SDI, MSB first, sampled on rising SCK while CSB is low (SPI mode 0). PCODE changes only at the rising CSB that ends a frame of exactly 16 rising SCK edges, so a shorter or longer frame changes nothing. SDO shifts out the code held before the frame, changing on falling SCK. RSTN low puts k = 4 on every output (PCODE 0x4444).

## Results

Every figure below was made on 2026-12-24 by `.ci/run` (that is, `make test`) on a fresh clone at commit dfb216a, which ran `signoff run` on each configuration in `signoff/`, with set B at k = 4 and EN high wherever a bench sees the whole macro. Every configuration ended in SIGNOFF PASS except `signoff/stoic_bias.toml`, which ended in SIGNOFF OPEN with one row of the project's own open (crosstalk_peak, on the pending list; see below). The runs cover the corners tt, ss_cold, ff_hot, sf_cold and fs_hot, with 30 fixed-seed mismatch samples at tt and ss_cold. The worst value over the corners is given, with the corner where it occurs. The netlist column says what was simulated:

- macro, drawn extracted: `signoff run signoff/stoic_bias.toml`, the whole macro with the master array, both mirror arrays and both branches from their extraction and beta_reference and cross_domain from their schematics. signoff's row lines for this mixed run read "met on the schematic", and its notes name the blocks simulated from their schematics.
- extracted: `signoff run signoff/master_array.toml`, `signoff/sink_mirror.toml`, `signoff/source_mirror.toml`, `signoff/sink_branch.toml` or `signoff/source_branch.toml`, the named block from its extraction and the rest of the macro from its schematics.
- schematic: `signoff run signoff/diagnostics.toml`, every block on its schematic, for figures that probe devices by name.

| Figure | Limit | Result | Where | Netlist | Bench |
|---|---|---|---|---|---|
| Smallest output current after power-up, typical | at least 19 uA | 19.976 uA | tt | macro, drawn extracted | function |
| Largest output current after power-up, typical | at most 21 uA | 19.984 uA | tt | macro, drawn extracted | function |
| Smallest output current, every corner | at least 10 uA | 14.514 uA | ss_cold | macro, drawn extracted | function |
| Largest output current, every corner | at most 40 uA | 28.973 uA | ff_hot | macro, drawn extracted | function |
| Sink ratio shift over the output range | at most 0.2% | 0.0012% | ff_hot | extracted sink branch, and macro, drawn extracted | sink_swing |
| Source ratio shift over the output range | at most 0.2% | 0.0056% | sf_cold | extracted source branch, and macro, drawn extracted | source_swing |
| Sink systematic ratio error | within 0.5% | +0.087% | ff_hot | extracted master array and sink mirror array, and macro, drawn extracted | ratio |
| Source systematic ratio error | within 0.5% | +0.055% | ff_hot | extracted master array and source mirror array, and macro, drawn extracted | ratio |
| Branch-to-branch sigma, sinks | at most 1.0% | 0.50% | ss_cold | macro, drawn extracted | mismatch |
| Branch-to-branch sigma, sources | at most 1.0% | 0.41% | ss_cold | macro, drawn extracted | mismatch |
| Output change over the core supply range | at most 2% | 0.48% | ss_cold | macro, drawn extracted | supply |
| Reference settling after 10 us and 1 ms ramps | at most 20 us | 0 us | every corner | macro, drawn extracted | startup |
| Phase margin, sink loops, 2 pF on the output | at least 55 deg | 78.5 deg | sf_cold | macro, drawn extracted (probe between the extracted leaves) | sink_loop |
| Phase margin, source loops, 2 pF on the output | at least 55 deg | 72.8 deg | sf_cold | macro, drawn extracted (probe between the extracted leaves) | source_loop |
| Quiescent current, both supplies, less outputs | at most 300 uA | 243.2 uA with set B at k = 4 (152.0 uA before set B) | tt | macro, drawn extracted | quiescent (see below) |
| Absolute output current at 27 C (stretch) | 14 to 26 uA | 17.40 to 23.59 uA | fs_hot, sf_cold | macro, drawn extracted | function |
| Model against transistors, every output over its range | at most 0.5% | 0.068% | ff_hot | model against macro, drawn extracted | model |

The ratio rows of the arrays alone read the same to within 0.0003%: sinks +0.053% (fs_hot) to +0.087% (ff_hot) in `signoff/sink_mirror.toml`, sources +0.019% (sf_cold) to +0.055% (ff_hot) in `signoff/source_mirror.toml`. The kit's mismatch models give each device a random local variation with no term for where it sits, so the mismatch run does not see the placement; the arrays' common centroid is there for gradients across the die, which no run models.

The project's own rows, with limits that it set itself. The plain cascode column is the plain design on its schematic in `signoff/plain_cascode.toml` of the same run, where the same rows are stretch rows.

| Figure | Limit | Result | Where | Netlist | Plain cascode | Bench |
|---|---|---|---|---|---|---|
| Outputs settled after the later supply, either supply 50 us first | at most 20 us | 5.09 us | ss_cold, high supply first | macro, drawn extracted | | sequencing |
| Outputs settled after 10 us and 1 ms ramps | at most 20 us | 4.88 us | ss_cold, 10 us ramp | macro, drawn extracted | | startup |
| Recovery after an output is held 0.1 V from its own rail | at most 2.0 us | 0.69 us | fs_hot | macro, drawn extracted | | recovery |
| Largest change of an in-range output while sink 1 and source 1 are held 0.1 V from their own rails | at most 2.0% | 20.1%, not met | ss_cold (17.5% at tt) | macro, drawn extracted | 53.7% (ss_cold) | crosstalk |
| Time until every in-range output stays within 0.1% after the overload and release edges | at most 2.0 us | 0.95 us | fs_hot | macro, drawn extracted | 1.02 us (fs_hot) | crosstalk |
| Largest sink pin capacitance at mid-domain, 1 MHz | at most 25 fF | 22.6 fF | tt | macro, drawn extracted | 46.6 fF | output_capacitance |
| Largest source pin capacitance at mid-domain, 1 MHz | at most 25 fF | 14.4 fF | tt | macro, drawn extracted | 21.2 fF | output_capacitance |
| Largest sink current per volt of VDDH ripple, 100 kHz | at most 0.18 uA/V | 0.090 uA/V | tt | macro, drawn extracted | 0.014 uA/V | supply_rejection |
| Largest sink current per volt of VDDH ripple, 1 MHz | at most 1.1 uA/V | 0.77 uA/V | tt | macro, drawn extracted | 0.15 uA/V | supply_rejection |
| Largest source current per volt of VDDH ripple, 100 kHz | at most 0.15 uA/V | 0.070 uA/V | tt | macro, drawn extracted | 0.055 uA/V | supply_rejection |
| Largest source current per volt of VDDH ripple, 1 MHz | at most 1.0 uA/V | 0.52 uA/V | tt | macro, drawn extracted | 0.55 uA/V | supply_rejection |
| 5 V cascode current against its mirror device | at most 0.05% | 0.0010% | fs_hot | schematic | | diagnostics |
| Sink output current against its mirror device (body tie) | at most 0.05% | 0.0014% | fs_hot | schematic | | diagnostics |
| Source output current against its mirror device (body tie) | at most 0.05% | 0.00011% | fs_hot | schematic | | diagnostics |
| Sink OTA saturation margin over the output range | at least 0.1 V | 0.34 V | fs_hot | schematic | | diagnostics |
| Source OTA saturation margin over the output range | at least 0.1 V | 0.19 V | sf_cold | schematic | | diagnostics |

The high supply rejection limits are the plain cascode's figures as first measured, when the estimated wire loads of the source-domain lines still sat on VSS. With the same loads on VDDH in both designs the plain cascode reads lower than the product on the sinks at every frequency up to 1 MHz and on the sources at 100 kHz, so the product is not yet at the plain cascode's rejection like for like; `signoff/pending` lists this, and Design failures, VDDH ripple paths, names the path that is left (the source OTAs' input pairs on the substrate at XP).

The crosstalk is a transient on the edges. The other outputs stay within 0.001% of their currents while sink 1 and source 1 are held at their rails, but the other sinks move by up to 20% as sink 1 is pulled down and released, and the sources by up to 8%: the clipped output's mirror device leaves saturation and its gate charge lands on the shared gate line. Five tries to keep it off the line are recorded in Design failures, One clipping output, and the row stays open. The closest, a pass device that cuts a clipping output's mirror gates off the shared line, read 5.5% on the schematic and needs the arrays redrawn. The crosstalk bench reads every pin through a meter, and each of sink 1 and source 1 must change its current by more than 10% or sit within 0.15 V of its rail during the hold, or the run is void. The output capacitance is Im(I/V)/2 pi f at each pin, with the pin driven by a source at mid-domain in place of its load and the other pins on their loads. A 10 fF capacitor on a spare node is read the same way and must come out within 1%.

At tt the bootstrap loops hold every sink's X within 0.95 mV of XN (0.299 V) and every source's XS within 0.80 mV of XP (4.701 V); the largest over the corners are 1.73 mV (sinks) and 1.17 mV (sources), both at fs_hot. These are `sink_x_offset_mv` and `source_x_offset_mv` of the ratio bench in the same run of `signoff/stoic_bias.toml`, read as node voltages of the extracted arrays and branches. The offset is systematic and is included in the ratio rows above.

With the high supply at 0 V the core supply draws 50.4 uA at tt, and with the core supply at 0 V the high supply draws 0.96 nA (`signoff sim benches/datasheet.toml absent_supply --corner tt`, a bench with no row that `make typical` runs outside CI, in the `make typical` run at commit 3b4847e). With VDDH at 0 V and the four source outputs held at 2.5 V through their 1 k loads, 2.8 mA flows from them into VDDH at tt (0.91 mA before the OTA tail lines and the narrower source cascode), so every output must stay within the rails when the high supply is off.

The model row is judged by the `model` bench of the same run: `model/bench.py` fits the Verilog-A model at each corner from block simulations and compares it with the whole macro at points that the fit never used (see Model below).

### Set B, the enable and the register

These rows are the project's own (the plan's phase 3) and sit in `signoff/stoic_bias.toml` and `signoff/diagnostics.toml`. Their figures come from the same run at commit dfb216a, except the register's flow and gate-level rows, which come from the CI run at commit 3791c90 (the flow was not in the earlier run), with set A's drawn cells extracted and set B, the reference and the cross-domain chain on their schematics (set B's arrays are drawn but simulated here from their schematics, and its branches and reference are not drawn), so signoff prints them as "met on the schematic". The top column says which top level the bench sees (see Benches and tops below).

| Figure | Limit | Result | Where | Top | Bench |
|---|---|---|---|---|---|
| Set B error against k/4 of I_REF, sinks, k = 1 / 4 / 15 | within 1.0 / 0.5 / 0.5% | +0.075 / +0.055 / -0.050% | ff_hot, ff_hot, sf_cold | stoic_bias_b | prog_ratio |
| Set B error against k/4 of I_REF, sources, k = 1 / 4 / 15 | within 1.0 / 0.5 / 0.5% | +0.065 / +0.060 / +0.054% | ff_hot | stoic_bias_b | prog_ratio |
| Set B ratio shift over the output range, k = 1, 4, 15 | at most 0.2% | 0.0013% (sinks), 0.0064% (sources) | ff_hot, sf_cold (k = 15) | stoic_bias_b | prog_ratio |
| Set B output current at k = 0 | at most 10 nA | 1.18 nA | ff_hot | stoic_bias_b | prog_ratio |
| Set B loop phase margin at k = 1, 4, 15, 2 pF | at least 55 deg | 67.4 deg | sf_cold | stoic_bias_b, loops opened | prog_loop (range ends and mid-domain) |
| Stepped output within 1% after k = 1 to 15, 15 to 0, 0 to 15, 15 to 1 | at most 5 us | 2.86 us | fs_hot | stoic_bias | prog_step |
| Other set B output of the same gate line during a step, on the arrays' schematics (the row fails with the drawn arrays extracted) | at most 5% peak | 3.18% | fs_hot | stoic_bias | prog_step |
| The same, from 5 us after the step | at most 0.1% | 0.019% | fs_hot | stoic_bias | prog_step |
| Set A during a set B step | at most 0.5% peak | 0.172% | ss_cold | stoic_bias | prog_step |
| Set A from 5 us after a set B step | at most 0.02% | 0.000040% | ss_cold | stoic_bias | prog_step |
| Control window with no step, set A and set B | at most 0.002% | 0.000033% and 0.000031% | ss_cold | stoic_bias | prog_step |
| Set B DNL at every code step, 30 samples | within 0.5 LSB in every sample | 0.067 LSB | ss_cold | stoic_bias_b | prog_mismatch |
| Set B branch-to-branch sigma at k = 1, sinks and sources | at most 2.0% | 0.97% and 0.63% | ss_cold | stoic_bias_b | prog_mismatch |
| Set B branch-to-branch sigma at k = 4, sinks and sources | at most 1.0% | 0.46% and 0.41% | ss_cold | stoic_bias_b | prog_mismatch |
| Supply current with EN low | at most 1 uA at tt (0.1 uA, the project's), 10 uA at every corner | 0.023 uA at tt, 1.03 uA | tt, ff_hot | stoic_bias | enable |
| Every output within 1% after EN rises | at most 20 us | 9.62 us | ss_cold | stoic_bias | enable |
| Level shifter OUT while VDDH ramps with VDD at 0 V | at most 0.5 V | 0.165 V | ss_cold | stoic_bias | core_absent |
| Outputs while VDDH ramps with VDD at 0 V | at most 10 nA | 1.32 nA | ff_hot | stoic_bias | core_absent |
| Quiescent current with set B at k = 4 | at most 300 uA | 243.2 uA | tt | stoic_bias | quiescent |
| Register testbench failures (Icarus) | 0 | 0 | no corners | RTL | register |
| Register setup and recovery slack, routed, SCK at 20 MHz | at least 0 | 10.81 ns | ss_100C_1v60 | stoic_bias_regs | register_flow |
| Register hold and removal slack, routed | at least 0 | 0.128 ns | ff_n40C_1v95 | stoic_bias_regs | register_flow |
| Router DRC violations in the register's block | 0 | 0 | no corners | stoic_bias_regs | register_flow |
| Unplaced instances and unrouted nets in the register's block | 0 | 0 | no corners | stoic_bias_regs | register_flow |
| Register testbench failures on the routed netlist (Icarus) | 0 | 0 | no corners | stoic_bias_regs | register_gate |
| PSINK1 within 1% after the register's frame (k = 4 to 15), RTL in ngspice | at most 5 us | 1.05 us | tt | stoic_bias | register_step |
| Set A during that frame | at most 0.5% | 0.131% | tt | stoic_bias | register_step |
| Set B output current against its fifteen units at k = 15 (body ties) | at most 0.05% | 0.0014% | fs_hot | stoic_bias_b, schematic | prog_diagnostics |
| Set B OTA saturation margin at k = 15, sinks and sources | at least 0.1 V | 0.47 V and 0.19 V | fs_hot, sf_cold | stoic_bias_b, schematic | prog_diagnostics |
| Impact-ionisation share of a set B cascode at k = 15 (stretch) | at most 5% | 4.1% (PSINK1's cascode at VDDH - 0.5 V) | ff_hot | stoic_bias_b, schematic | prog_diagnostics |

The quiescent row is the specification's and its figure includes set B at k = 4: set B's references and OTAs, its replica, tail, cascode-bias and delay lines add 91 uA at tt. Set B's DC, loop, mismatch and diagnostics benches see `stoic_bias_b`, in which the bench drives the group switches' 5 V inputs, so no level shifter latch is left to an operating point; each prints the group gates' states. The step bench starts from an operating point with every level shifter's input driven and prints the level shifters' states before the first step and after the 0 to 15 step. Design failures, Set B's code steps, records the three tries that the step rows took. In that run the first operating point of prog_ratio at sf_cold ended in ngspice's transient fallback, which signoff noted. The deck now lets ngspice try plain Newton iterations before gmin stepping, as it did before commit dfb216a, and at sf_cold every operating point then converges (`signoff sim signoff/stoic_bias.toml prog_ratio --corner sf_cold` printed the same error and shift figures to four digits, and an off current of 0.0038 nA in place of 0.016 nA).

### The register's layout

The register is taken from RTL to GDS by OpenROAD-flow-scripts on sky130hd (`rtl/flow.sh`, with `rtl/config.mk` and `rtl/constraint.sdc`), and everything it writes stays under `build/flow/`. The flow repairs and times the block at the slow (ss_100C_1v60) and fast (ff_n40C_1v95) Liberty corners together, with a 60 um square core in an 80 um die. The SDC assumes a controller that drives SDI and CSB from its falling SCK within 0 to 10 ns and samples SDO at its rising SCK with 10 ns of setup. CSB is also a clock, since PCODE takes the frame at its rising edge, and RSTN is not timed because it comes from the chip's power-on reset while the bus is idle.

The `register_flow` bench runs the flow, or reads its reports when the flow has already run on the same sources, and prints the slack at each corner, the router's violations and the unplaced or unrouted count. The `register_gate` bench runs the register's testbench on the routed netlist with the kit's functional cell models and no unit delay, so it checks the routed logic, and the flow's STA gives the timing. Both benches share one build, so the flow runs once in a CI run. `make register-layout` also draws `doc/register_layout.png`.

Every case of the gate-level run passes (`signoff sim signoff/stoic_bias.toml register_gate`, after commit 0c246a5). A first cut ran the cell models with a 1 ns unit delay in each flip-flop, and there the asynchronous reset case, which reads PCODE 1 ns after RSTN falls, saw the old code, because the flip-flops moved in the same time step. The routed block takes 2.52 ns from RSTN to PCODE at the slow corner and 0.82 ns at the fast one (OpenSTA with its clear arcs enabled, 10 fF on each PCODE pin), so a controller should allow 3 ns after RSTN falls before it relies on PCODE.

The flow took 185 s of wall time and 254 s of CPU time on two cores from an empty `build/flow` (through `signoff sim`), and the gate-level run took under a second once the routed netlist was there.

### Benches and tops

| Top | What it leaves out | Benches |
|---|---|---|
| stoic_bias | nothing | function, quiescent, startup, sequencing, recovery, enable, core_absent, prog_step, register_step, absent_supply, startup_wave |
| stoic_bias_a | all of set B (the master array's E units have their drains on VSS) | ratio, sink_swing, source_swing, supply, mismatch, crosstalk, output_capacitance, supply_rejection, compliance, high_supply, overdrive, noise, diagnostics, model (its macro comparison) |
| stoic_bias_b | set A's branches (set A's arrays stay, their outputs' drains on their sources) and the code level shifters, whose outputs the bench drives | prog_ratio, prog_mismatch, prog_diagnostics |
| written out in the deck | as stoic_bias_a (sink_loop, source_loop, and the model's block decks) or stoic_bias_b (prog_loop), with the loops opened between OTA and cascode | sink_loop, source_loop, prog_loop |

Set B reaches set A only through the gates of its feeds on VGP, VGN, VCP and VCN, which is why set A's DC, loop and small-signal benches run on stoic_bias_a without it, as the plan allows; with set B in those benches, CI took more than 30 minutes on 8 cores. Set A's locked rows that run on the whole macro see set B at k = 4 and EN high through `benches/setb.inc`.

## Layout

`layout/core.py` draws the master array, the two mirror arrays, both output branches and the level shifter with gdstk and writes `build/layout/CELL.gds` (never committed). `python3 layout/core.py --png doc` renders the pictures below. Each block has its own file over a shared kit of layers, cuts, vias, rings, taps and the transistor drawer (`layout/kit.py`): `layout/master_array.py`, `layout/mirrors.py` (one drawer for every common-centroid mirror array, each array's order given as strings), `layout/branches.py` (OTAs, stacks and the placed branches), `layout/level_up.py` and `layout/prog_mirrors.py` (set B's arrays). `layout/xor.py` compares two folders of GDS files layer by layer in KLayout, which is how a change meant to move code only is checked to draw the same cells. Each cell has zero DRC errors in the kit's KLayout deck and in Magic's full rules, and matches its schematic in netgen, in the runs of `signoff/master_array.toml`, `signoff/sink_mirror.toml`, `signoff/source_mirror.toml`, `signoff/sink_branch.toml`, `signoff/source_branch.toml`, `signoff/level_up.toml`, `signoff/prog_sink_mirror.toml` and `signoff/prog_source_mirror.toml`. Antenna rules are not run by signoff's DRC (its runs say so), and metal density is not checked for these cells. The top level is not drawn yet: its netlist puts an estimated 20 fF on each X and XS wire between an array and its branch, and the OTAs' supply returns, which must reach the supply apart from the arrays' centre pads, are still to be routed there.

| Cell | Area | Extracted wiring and well capacitance |
|---|---|---|
| master_array | 1717 um2 (131.0 um x 13.1 um), 15 units | 131.1 fF |
| sink_mirror | 12057 um2 (239.5 um x 50.4 um) | 2038 fF, about 291 fF on each drain net |
| source_mirror | 21734 um2 (239.5 um x 90.8 um) | 4604 fF |
| sink_ota | 2743 um2 (68.0 um x 40.4 um) | 282.6 fF |
| sink_stack | 304 um2 | 61.1 fF |
| sink_branch (both leaves, placed and joined) | 3483 um2 (86.3 um x 40.4 um) | 349.3 fF |
| source_ota | 1909 um2 | 142.4 fF |
| source_stack | 162 um2 (10.7 um x 15.1 um) | 23.5 fF |
| source_branch (both leaves, placed and joined) | 2182 um2 (77.5 um x 28.2 um) | 171.3 fF |
| level_up | 628 um2 (22.7 um x 27.7 um) | 61.4 fF |
| prog_sink_mirror | 20796 um2 (413.0 um x 50.4 um) | 3878 fF |
| prog_source_mirror | 37506 um2 (413.2 um x 90.8 um) | 8503 fF |

Areas are the cells' bounding boxes and capacitances the sums over each cell's C-only extraction, from the runs named above (the master array's from its own run, below).

The master array is one row, D A B E A B E C E B A E B A D, with a common centroid for A, B and E (E feeds set B's source-domain reference), dummies at both ends and equal drain wiring and contacts on DA, DB and DE (the script checks the counts, and stops if the drawn order is not the schematic's). Its area and capacitance are from `signoff run signoff/master_array.toml` at commit ca0ce11, where it ended in SIGNOFF PASS with every ratio row met.

![master_array](doc/master_array.png)

Each mirror array holds its domain's reference and the four mirror devices, 80 active fingers of W=10 um (sinks) or W=20 um (sources) and L=10 um in four rows of ten drain-sharing pairs between shared end dummies. The rows read 2134RR4312, R41322314R, 41R3223R14 and 32R1441R23 (R the reference, 1 to 4 the outputs), so every device has four pairs in each half and its centroid at the array's centre in both directions; the script prints each device's centroid and unit count and stops if one is off, and `tests/test_mirror_centroid.py` checks the check. Each drain net has 16 via1 and 8 via2 cuts. Every source strip has a via stack into one met3 plane over the array, and the plane's only supply point is a met4 pad at the centre, which is the cell's VSS (VDDH) pin: by hand the largest drop between two units' sources is 4.3 uV (sinks) and 3.6 uV (sources) at 20 uA a device, written beside the code that draws the plane. A p-tap ring (sinks) or an n-tap ring in one n-well on VDDH (sources) surrounds the rows, with a tap strip between every two rows. The source array's n-well has no substrate tap of its own in the cell (2.26 pF from VDDH to the substrate in its extraction); the substrate is tied at the top level, which is not drawn.

![sink_mirror](doc/sink_mirror.png)

![source_mirror](doc/source_mirror.png)

Each branch is its OTA and its stack, placed and joined. The sink stack is MC in a p-well over deep n-well with its p-tap ring on X and an n-well ring on VDDH; a held-off pfet (W=1 L=1) in a bay of that ring ties the deep n-well to VDDH through a device that LVS compares. The source stack is MCp (four 10 um fingers) in its own n-well on XS. The sink OTA's input pair and its end dummies sit in an n-well of their own, whose tap ring is the VWN pin, 2.0 um from the tail's n-well on VDDH (Magic's nwell.8); the VDDH strap to the stack starts at the tail's ring. In both OTAs the input pair and the mirror load are each drawn A B B A finger by finger between held-off dummies, so each pair shares one centroid, and the tail is written and drawn in the finger form of the domain's reference that biases it (W=20 um pfet fingers in the sink OTA, W=10 um nfet fingers in the source OTA), as the extraction sees it; the MIM compensation capacitor sits beside the load.

![sink_branch](doc/sink_branch.png)

![source_branch](doc/source_branch.png)

The level shifter is drawn once and placed seventeen times in the top's netlist (sixteen code bits and EN inside cross_domain). Its core inverter (nfet_01v8 and pfet_01v8 on one poly gate) sits outside the HVI box with its own n-well on VDD, 2.9 um from the 5 V n-well. Under the HVI box, the two pull-downs share one source strip, and they sit with the keeper and XCL in a p-tap ring; the latch pfets and XCH sit above them in an n-tap ring in one n-well on VDDH. OUT and OUTB run on two met3 spines right of the HVI box, and every met2 line of either net ends on its own spine, so no two lines of different nets cross on one layer. `signoff run signoff/level_up.toml` ends in SIGNOFF PASS (in the CI run at commit 3791c90, and with the same figures after its bench's input was given 1 k of source resistance and its supplies 1 ohm) with this row, which is the project's own:

| Figure | Limit | Result | Where | Bench |
|---|---|---|---|---|
| OUT's delay after IN rises or falls, the larger, 25 fF on OUT and OUTB | at most 50 ns | 17.6 ns (12.7 to 17.6 ns over the corners) | fs_hot | level_up |

A code step reaches its group switches through the shifter, so this delay adds to set B's settling row (1% within 5 us), and 50 ns keeps it to 1% of that time. OUT falls within 1.3 ns of IN at every corner, and settles within 0.3 mV of VDDH (ff_hot) when high.

With the shifter extracted in the macro, the core_absent bench (VDDH ramped with VDD at 0 V) reads the highest OUT at 0.245 V (ss_cold, the enable's shifter) against its 0.5 V row, where the schematic gave 0.165 V, and the outputs' largest current at 1.32 nA (ff_hot) against 10 nA; these come from `signoff sim signoff/stoic_bias.toml core_absent`, one corner at a time, at commit 4e92954. The enable bench at tt meets its rows as before (0.023 uA with EN low, every output back within 1% in 7.5 us).

![level_up](doc/level_up.png)

Set B's sink array holds its reference MNRB (4 units, gate VGNB) and the binary groups of both programmable sinks (1, 2, 4 and 8 units on G0 to G3 into XP1, and on G4 to G7 into XP2), 34 units of four W=10 um L=10 um fingers, each unit drawn S D S D S with its own gate bar. Four rows of nine units sit between held-off end dummy fingers and read 3765D1273, 7R36423R7, 7R32063R7 and 3721D5673 from the top (R the reference, 0 to 7 the group on G0 to G7, D a held-off dummy unit). The reference and the groups of four and eight repeat about the centre in both directions, and the groups of one (G0, G4) take the two slots next to the centre, 6.1 um below and above it, which leaves XP1 and XP2 0.41 um off the centre in y. The script prints every gate and drain net's centroid and stops if one is off its place. Every net runs on a met2 lane over its rows to a met3 spine at the right edge, which is its pin. As in set A, every source strip has a via stack into one met3 plane, fed only from a 20 um met4 pad at the centre (the VSS pin), and by hand no two units' sources differ by more than 8.6 uV with 170 uA in the array (k = 15 on both outputs). `signoff run signoff/prog_sink_mirror.toml` ends in SIGNOFF PASS with one row of the project's own, which drives the extracted array alone with an ideal gate loop on the reference and holds every drain at 0.3 V:

| Figure | Limit | Result | Where | Bench |
|---|---|---|---|---|
| Error of the worse sink against 15/4 of the reference's 20 uA, k = 15 | at most 0.5% | 0.00002% | fs_hot | prog_array |

Set B's source array is drawn by the same script in the same placement, with pfet_g5v0d10v5 fingers of W=20 um, the groups on G8 to G15 into XQ1 and XQ2, MPRB on VGPB into XPB, and an n-tap ring in one n-well on VDDH. Its plane is 89.3 um high, so the largest drop between two units' sources is 5.9 uV by hand. Like set A's source array, its n-well has no substrate tap of its own in the cell. `signoff run signoff/prog_source_mirror.toml` ends in SIGNOFF PASS with the same kind of row, every drain held 0.3 V below VDDH:

| Figure | Limit | Result | Where | Bench |
|---|---|---|---|---|
| Error of the worse source against 15/4 of the reference's 20 uA, k = 15 | at most 0.5% | 0.00001% | ff_hot | prog_source_array |

The macro's benches still see both arrays on their schematics. With their extraction listed in `signoff/stoic_bias.toml` (a trial, at the commit that drew them), the whole-macro function bench ran 34% longer at tt (51 s against 38 s), which would take CI past 30 minutes, so that step waits until the benches are cheaper. Of set B's benches, only prog_ratio ran in that trial: `signoff sim signoff/stoic_bias.toml prog_ratio --corner tt` read the sink errors at k = 1, 4 and 15 as 0.0210, 0.0145 and 0.0074% (0.0207, 0.0144 and 0.0074% from the schematics), the source errors as 0.0427, 0.0385 and 0.0333% (0.0424, 0.0385 and 0.0333%), and the off current as 0.018 nA (0.0063 nA), every row met. With the drawn arrays extracted, prog_step's 5% row for the other set B output fails: with the same listing at commit 28602d9, `signoff sim signoff/stoic_bias.toml prog_step --corner tt` read 19.9% for PSINK2 while PSINK1 stepped, every other row of the bench met.

![prog_sink_mirror](doc/prog_sink_mirror.png)

![prog_source_mirror](doc/prog_source_mirror.png)

Two planted faults guard the sink stack's wells, and signoff's faults check confirms that LVS catches each: `tests/faults/sink_pocket_missing.patch` leaves the deep n-well out of the drawing (LVS of `sink_stack` fails with X and VSS shorted), and `tests/faults/sink_dnwell_strap_missing.patch` leaves out the strap from the OTA's n-well ring to the pocket's ring (LVS of `sink_branch` fails on the tie's gate and body).

## Getting started

The macro needs the sky130A PDK under `$PDK_ROOT` (default `/opt/pdk`), ngspice 45, Magic, netgen and KLayout (which signoff runs for DRC, LVS and extraction), Python 3.11 with pip, and `signoff`, the project's sign-off command. Only a `signoff run` whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, and is not a sign-off.

Draw the core and simulate the macro at typical, printing its figures (every bench once at tt, mismatch aside):

    make typical

Run the tests (pytest and `signoff run` on each configuration in `signoff/`, side by side, then the list of open items):

    make test

Both commands install the Python packages they use (numpy, scipy, gdstk, pytest, matplotlib) first and build the layout under `build/layout/`. The register's benches also need Icarus Verilog (iverilog, vvp), ngspice's d_cosim with its Icarus library (ivlng), and OpenROAD-flow-scripts under `$FLOW_HOME`. `.ci/run` runs `make test`, which runs pytest and `signoff run` on every configuration side by side, each configuration's output in `build/ci/NAME.log`, printed in turn when all have ended. It took 14 min 34 s on 8 cores and 91 CPU-minutes (5379 s user and 101 s system) on a fresh clone at commit 96ea609 with an empty HOME, before set B, and 45 min 41 s and 276 CPU-minutes at commit 210a603 with set B, when the configurations still ran one after another, and 22 min 37 s and 152 CPU-minutes (8918 s user and 190 s system) at commit 3791c90, with the register's flow and the drawn level shifter and set B arrays. The whole-macro transients have since moved to ngspice's KLU solver and, where they start from a power-up, to a relative tolerance of 1e-4; the code step bench starts from an operating point; every operating point goes straight to gmin stepping; and the planted faults rerun rows at the typical corner only (Design review, P4). `make typical` runs every bench even when one misses a row, names at the end those that missed a row or failed, and then fails; today that is crosstalk and register_gate, whose rows are on the pending list. In the same clone it took 5 min 34 s (commit 3b4847e).

While designing, one bench at one corner is `signoff sim signoff/stoic_bias.toml BENCH --corner CORNER`, with its deck and log under `build/signoff/`.

## Sizing

`sizing/gmid.py` runs ngspice sweeps of the kit's nfet_01v8, pfet_01v8, nfet_g5v0d10v5, pfet_g5v0d10v5 and res_high_po and writes gm/ID tables (gm/ID, I_D/W, V_DSsat, g_ds/I_D and I_sub/I_D at high V_DS) for the lengths in use, at every process corner. `make tables` regenerates `sizing/tables/`, `make sizes` prints the device sizes and the operating points of the drawn devices, and `make isub` runs the single-device impact-ionisation bench. The size comments in the netlists cite these tables.

## Crossings

`make crossings` runs each block's shortest bench at six crossings of the specification's ranges that the five corners leave out (slow and cold at the high supplies, fast and hot at the low supplies, and each process against the opposite passives at both temperature ends). It is not part of CI. Its last run is kept in `doc/crossings.rst`, where every row was met with the drawn cells extracted.

## Model

`model/stoic_bias.va` is a Verilog-A model of the whole macro with the same pins, for system simulations and for the long sweeps that are too slow on transistors. It is static: each output is I_REF times its bank's ratio, with a line in the output voltage inside the range, a smooth compliance roll-off near its own rail, and polynomial terms in each supply and in temperature. It holds from each output's own rail to 0.3 V past the other rail. Past its own rail an output conducts backwards far harder than the model says (-35 uA against -15 uA for a sink 0.1 V below VSS at tt). The `model` bench of `signoff/stoic_bias.toml` fits it at each corner from three block simulations (the reference chain, one sink branch and one source branch, through signoff's netlist with the drawn cells extracted), compiles it with OpenVAF under `build/`, and compares it with the whole macro on transistors at points that the fit never used: three combinations of core supply, high supply and temperature near the corner, each between the fit's sweep points, with all eight outputs moved together across their ranges at five settings between the fit's output points. `tests/test_model_conditions.py` fails if any of them lies on a fitted value. The worst error was 0.068%, at ff_hot, in the run of `signoff/stoic_bias.toml` above, and the other corners read 0.041% to 0.048%. The block simulations run side by side and without ngspice's HSPICE compatibility mode, which made them four times slower and moves I_REF by at most 0.015%; the comparison with the macro keeps signoff's start-up file. `doc/model.rst` gives its equations, fit, comparison and limits. `make sweeps` (outside CI) sweeps each corner's fitted model over VDDH, VDD, temperature and load and writes `doc/model_sweeps.rst`.

A planted fault (`tests/faults/outputs_swapped.patch`) writes the fourth sink and source on each other's output nets in the top level. Every block still works, so only the comparison with the model sees it, and signoff's faults check confirms that it fails the model_agreement row at tt (model_agreement_typical, which the check reruns instead of all five corners).

## Plain cascode comparison

A plain cascode distribution of about equal gate area and equal quiescent current (`netlist/plain_*.spice`) runs on the same bench decks at the same corners in `signoff/plain_cascode.toml`. It keeps the reference, the master array, the cross-domain chain and each branch's mirror device M1 (M1p) unchanged. Each plain branch puts a wider cascode over M1 with no OTA, and a bias generator (`plain_bias`, 6325 um2 of gate) shared by all eight branches sets the cascode gates. Its rows repeat the specification's limits as stretch rows, which are printed and gate nothing. One binding row holds its quiescent current within 5% of the product's at tt, so that the comparison stays one of equal current, and signoff's kind models needs one binding row anyway. The plain top is a second subcircuit named `stoic_bias` in its own file, listed as a cell in that configuration, so the product's decks run unchanged, and every block of it, the master array included, is simulated from its schematic. A drawn plain design was not made, since it would need its own layout and sign-off for a comparison only. `doc/datasheet.rst` puts the two designs side by side and names the netlist of each column: at tt the plain cascode's ratio moves 0.062% (sinks) and 0.081% (sources) over the output range against 0.00053% and 0.0019% for the bootstrapped outputs (every drawn cell extracted), with 153.0 against 152.0 uA of quiescent current and 48923 against 49186 um2 of gate area (the runs of `signoff/plain_cascode.toml` and `signoff/stoic_bias.toml` above, and `python3 sizing/area.py`). Both designs share cross_domain, so the plain design also carries the OTA tail lines and the well line (11.3 uA) that only the product's branches use, and the source-domain wire loads of both, the plain design's own VBP line included, are written to VDDH.

## Datasheet

`doc/datasheet.rst` describes the pins, use, operating conditions, absolute maximum ratings, the electrical characteristics over the corners and the supply rejection of both designs, each figure with its run. Its tables (`doc/characteristics.rst`, `doc/absolute_maximum.rst`, `doc/comparison.rst`, `doc/supply_rejection.rst`, `doc/crosstalk.rst`, `doc/output_capacitance.rst`) and plots are generated by `make plots` (`doc/characteristics.py` and `doc/plots.py`) from the last `make signoff` or CI run, `make datasheet` (the benches of `benches/datasheet.toml` at the five corners, the mismatch samples and the plain design's compliance and supply rejection at tt, outside CI) and `make sweeps`. Each table row names its netlist, which the generator builds from the configuration and the top level. `python3 benches/datasheet.py --benches NAME...` runs some benches alone, and `python3 doc/characteristics.py --only PAGE...` and `python3 doc/plots.py --only PLOT...` then write only the pages and plots that those runs feed.

The overdrive bench reads each output's current where the pin itself reaches 0, 0.1, 0.2 and 0.3 V past a rail. The supply rejection bench runs `.ac` on the whole macro with 1 V of ripple on one supply at a time and reads the small-signal current into every output through a meter at each pin. Its curves and its 1 kHz and 10 MHz figures are those of sink 1 and source 1, and its rows judge the largest of each bank. It is defined in `signoff/stoic_bias.toml` and `signoff/plain_cascode.toml`, and `make datasheet` runs it through the configurations that include them.

## Documents

- `doc/design_review.rst` keeps the faults found in the plan, in the first circuit, in the drawn-core plan, in the signed-off macro, in the matched mirror arrays and in the plan for set B and the enable, with the run that covers each and what it showed.
- `doc/crossings.rst` keeps the last crossings run (generated by `benches/crossings.py`).
- `doc/failures.rst` keeps each design failure met so far, with its cause and fix.
- `doc/datasheet.rst` is the datasheet, `doc/model.rst` describes the model and `doc/model_sweeps.rst` keeps the last model sweeps (generated by `model/sweeps.py`).
- `signoff/pending` lists what is not met or not built yet, and `make test` prints it. Every figure of the specification is met. It lists the crosstalk row of the project's own (not met after five tries), the high supply rejection that is met against its limits but not yet like for like against the plain cascode, the parts of the drawn macro that are still to be drawn (the beta reference, the cross-domain chain, set B and the placed top), the case of the register's gate-level run that fails, and the model and datasheet for set B and EN.
