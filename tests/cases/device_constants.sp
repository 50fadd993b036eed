* device constants for the first sizing
* CORNER, TEMP and PDK_ROOT are replaced before the run
.lib PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice CORNER
.option temp=TEMP
* nfet on-resistance, gate at 5 V, 50 mV across
XMN dn gn 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=10 L=0.5
VGN gn 0 dc 5
VDN dn 0 dc 0.05
* pfet hold switch on-resistance, source at 3.17 V, gate at 0, bulk at 5 V
XMP dp 0 sp vb sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5
VSP sp 0 dc 3.17
VDP dp 0 dc 3.12
VBB vb 0 dc 5
* pfet transmission gate half at VIN 3.3 V
XMT dt 0 st vb sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5
VST st 0 dc 3.3
VDT dt 0 dc 3.25
* nfet transmission gate half, gate at 5 V, at 3.3 V
XMU du gu su 0 sky130_fd_pr__nfet_g5v0d10v5 W=10 L=0.5
VGU gu 0 dc 5
VSU su 0 dc 3.25
VDU du 0 dc 3.3
* follower 40/1 at 5 uA, bulk on source
XMF 0 gf sf sf sky130_fd_pr__pfet_g5v0d10v5 W=40 L=1
VGF gf 0 dc 3.3
IBF vb sf dc 5u
* current source 20/2 at 5 uA
XMC dc gc vb vb sky130_fd_pr__pfet_g5v0d10v5 W=20 L=2
IMC dc 0 dc 5u
VGC gc gx dc 0
EMC gx 0 dc 0 0 0
.control
op
let rn = 0.05/(-i(vdn))*10
let rp = 0.05/(i(vsp))*10
let rt = 0.05/(i(vst))*10
let ru = 0.05/(i(vdu))*10
let vgsf = v(sf) - 3.3
echo "RESULT rn_ohm_um $&rn rp_ohm_um $&rp rtp_ohm_um $&rt rtn_ohm_um $&ru vgs_follower $&vgsf"
.endc
.end
