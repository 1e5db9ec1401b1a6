* prog_source_array: set B's source array alone at k = 15, every drain 0.3 V below VDDH
.param vdrop=0.3 iref=20u

VHIGH VDDH 0 {vddh}
VTARGET VTARGET 0 {vddh - vdrop}

* Ideal gate drive: the VCVS sets VGPB so that the reference gives exactly iref at XPB = VDDH - 0.3 V.
IREF XPB 0 {iref}
EGATE VGPB VDDH XPB VTARGET 1e6

* every group on, each output's drain held 0.3 V below VDDH
VQ1 XQ1 0 {vddh - vdrop}
VQ2 XQ2 0 {vddh - vdrop}
xdut VGPB XPB XQ1 XQ2 VGPB VGPB VGPB VGPB VGPB VGPB VGPB VGPB VDDH prog_source_mirror

.control
save v(xpb) v(vtarget) v(vgpb) v(vddh) i(vq1) i(vq2)
op
let ideal = 15 / 4 * 20e-6
let error1 = 100 * (i(vq1) / ideal - 1)
let error2 = 100 * (i(vq2) / ideal - 1)
let error_k15_pct = abs(error1)
if abs(error2) > abs(error1)
  let error_k15_pct = abs(error2)
end
let psrc1_error_pct = error1
let psrc2_error_pct = error2
let xpb_offset_mv = 1000 * (v(xpb) - v(vtarget))
let vsg_v = v(vddh) - v(vgpb)
print error_k15_pct psrc1_error_pct psrc2_error_pct xpb_offset_mv vsg_v
if abs(xpb_offset_mv) > 0.01
  echo "Error: the gate drive did not hold XPB 0.3 V below VDDH"
end
.endc
.end
