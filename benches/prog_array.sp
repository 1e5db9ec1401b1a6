* prog_array: set B's sink array alone at k = 15, every drain at 0.3 V
.param vdrain=0.3 iref=20u

* Ideal gate drive: the VCVS sets VGNB so that the reference takes exactly iref at XNB = 0.3 V.
IREF 0 XNB {iref}
EGATE VGNB 0 XNB VDRAIN 1e6
VDRAIN VDRAIN 0 {vdrain}
VSS VSS 0 0

* every group on, each output's drain held at 0.3 V
VP1 XP1 0 {vdrain}
VP2 XP2 0 {vdrain}
xdut VGNB XNB XP1 XP2 VGNB VGNB VGNB VGNB VGNB VGNB VGNB VGNB VSS prog_sink_mirror

.control
save v(xnb) v(vgnb) i(vp1) i(vp2)
op
let ideal = 15 / 4 * 20e-6
let error1 = 100 * (-i(vp1) / ideal - 1)
let error2 = 100 * (-i(vp2) / ideal - 1)
let error_k15_pct = abs(error1)
if abs(error2) > abs(error1)
  let error_k15_pct = abs(error2)
end
let psink1_error_pct = error1
let psink2_error_pct = error2
let xnb_offset_mv = 1000 * (v(xnb) - 0.3)
let vgnb_v = v(vgnb)
print error_k15_pct psink1_error_pct psink2_error_pct xnb_offset_mv vgnb_v
if abs(xnb_offset_mv) > 0.01
  echo "Error: the gate drive did not hold XNB at 0.3 V"
end
.endc
.end
