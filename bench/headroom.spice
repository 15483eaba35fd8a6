ANSLO operating-point headroom

.include ac_circuit.spice

.control
op
let idd_ma = -i(vdd) * 1000
echo "idd_ma = $&idd_ma"

* Print the bias nodes
let gin_v = v(xdut.gin)
echo "gin_v = $&gin_v"
let gcas_v = v(xdut.gcas)
echo "gcas_v = $&gcas_v"
let gtail_v = v(xdut.gtail)
echo "gtail_v = $&gtail_v"
let replica_v = v(xdut.replica)
echo "replica_v = $&replica_v"
let well_v = v(xdut.well)
echo "well_v = $&well_v"
let pg_v = v(xdut.xbias.pg)
echo "pg_v = $&pg_v"
let nb_v = v(xdut.xbias.nb)
echo "nb_v = $&nb_v"
let nr_v = v(xdut.xbias.nr)
echo "nr_v = $&nr_v"
let low_v = v(xdut.xbias.low)
echo "low_v = $&low_v"
let top_v = v(xdut.xbias.top)
echo "top_v = $&top_v"
let ref_v = v(xdut.xbias.ref)
echo "ref_v = $&ref_v"
let half_v = v(xdut.xbias.half)
echo "half_v = $&half_v"
let common_v = v(xdut.xbias.common)
echo "common_v = $&common_v"
let sense_v = v(xdut.xbias.sense)
echo "sense_v = $&sense_v"
let mirror_v = v(xdut.xbias.mirror)
echo "mirror_v = $&mirror_v"
let inp_v = v(xdut.inp)
echo "inp_v = $&inp_v"
let replica_err_mv = (v(xdut.replica) - 2 * v(xdut.xbias.ref)) * 1000
echo "replica_err_mv = $&replica_err_mv"
let branch_ua = abs(@m.xdut.xbias.xpa.msky130_fd_pr__pfet_01v8[id]) * 1e6
echo "branch_ua = $&branch_ua"

* Print VDS - VDSAT of each device in mV
let xna_mv = (abs(@m.xdut.xbias.xna.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xbias.xna.msky130_fd_pr__nfet_01v8[vdsat])) * 1000
echo "xna_mv = $&xna_mv"
let xnb_mv = (abs(@m.xdut.xbias.xnba.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xbias.xnba.msky130_fd_pr__nfet_01v8[vdsat])) * 1000
echo "xnb_mv = $&xnb_mv"
let xsdet_mv = (abs(@m.xdut.xbias.xsdet.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xbias.xsdet.msky130_fd_pr__nfet_01v8[vdsat])) * 1000
echo "xsdet_mv = $&xsdet_mv"
let xnlow_mv = (abs(@m.xdut.xbias.xnlow.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xbias.xnlow.msky130_fd_pr__nfet_01v8[vdsat])) * 1000
echo "xnlow_mv = $&xnlow_mv"
let xnz_mv = (abs(@m.xdut.xbias.xnz.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xbias.xnz.msky130_fd_pr__nfet_01v8[vdsat])) * 1000
echo "xnz_mv = $&xnz_mv"
let xntr_mv = (abs(@m.xdut.xbias.xntr.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xbias.xntr.msky130_fd_pr__nfet_01v8[vdsat])) * 1000
echo "xntr_mv = $&xntr_mv"
let xnsense_mv = (abs(@m.xdut.xbias.xnsense.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xbias.xnsense.msky130_fd_pr__nfet_01v8[vdsat])) * 1000
echo "xnsense_mv = $&xnsense_mv"
let xnmirror_mv = (abs(@m.xdut.xbias.xnmirror.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xbias.xnmirror.msky130_fd_pr__nfet_01v8[vdsat])) * 1000
echo "xnmirror_mv = $&xnmirror_mv"
let xnpull_mv = (abs(@m.xdut.xbias.xnpull.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xbias.xnpull.msky130_fd_pr__nfet_01v8[vdsat])) * 1000
echo "xnpull_mv = $&xnpull_mv"
let xpa_mv = (abs(@m.xdut.xbias.xpa.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xbias.xpa.msky130_fd_pr__pfet_01v8[vdsat])) * 1000
echo "xpa_mv = $&xpa_mv"
let xpb_mv = (abs(@m.xdut.xbias.xpb.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xbias.xpb.msky130_fd_pr__pfet_01v8[vdsat])) * 1000
echo "xpb_mv = $&xpb_mv"
let xsup_mv = (abs(@m.xdut.xbias.xsup.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xbias.xsup.msky130_fd_pr__pfet_01v8[vdsat])) * 1000
echo "xsup_mv = $&xsup_mv"
let xplow_mv = (abs(@m.xdut.xbias.xplow.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xbias.xplow.msky130_fd_pr__pfet_01v8[vdsat])) * 1000
echo "xplow_mv = $&xplow_mv"
let xpz_mv = (abs(@m.xdut.xbias.xpz.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xbias.xpz.msky130_fd_pr__pfet_01v8[vdsat])) * 1000
echo "xpz_mv = $&xpz_mv"
let xpg_mv = (abs(@m.xdut.xbias.xpg.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xbias.xpg.msky130_fd_pr__pfet_01v8[vdsat])) * 1000
echo "xpg_mv = $&xpg_mv"
let xpc_mv = (abs(@m.xdut.xbias.xpc.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xbias.xpc.msky130_fd_pr__pfet_01v8[vdsat])) * 1000
echo "xpc_mv = $&xpc_mv"
let xpt_mv = (abs(@m.xdut.xbias.xpt.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xbias.xpt.msky130_fd_pr__pfet_01v8[vdsat])) * 1000
echo "xpt_mv = $&xpt_mv"
let xpinject_mv = (abs(@m.xdut.xbias.xpinject.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xbias.xpinject.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1000
echo "xpinject_mv = $&xpinject_mv"
let xncopy_mv = (abs(@m.xdut.xbias.xncopy.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xbias.xncopy.msky130_fd_pr__nfet_01v8_lvt[vdsat])) * 1000
echo "xncopy_mv = $&xncopy_mv"
let xptail_mv = (abs(@m.xdut.xbias.xptail.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xbias.xptail.msky130_fd_pr__pfet_01v8[vdsat])) * 1000
echo "xptail_mv = $&xptail_mv"
let xpsense_mv = (abs(@m.xdut.xbias.xpsense.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xbias.xpsense.msky130_fd_pr__pfet_01v8[vdsat])) * 1000
echo "xpsense_mv = $&xpsense_mv"
let xpref_mv = (abs(@m.xdut.xbias.xpref.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xbias.xpref.msky130_fd_pr__pfet_01v8[vdsat])) * 1000
echo "xpref_mv = $&xpref_mv"
let xmrc_mv = (abs(@m.xdut.xbias.xmrc.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xbias.xmrc.msky130_fd_pr__nfet_01v8_lvt[vdsat])) * 1000
echo "xmrc_mv = $&xmrc_mv"
let xm1_mv = (abs(@m.xdut.xcore.xm1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xcore.xm1.msky130_fd_pr__nfet_01v8[vdsat])) * 1000
echo "xm1_mv = $&xm1_mv"
let xm3_mv = (abs(@m.xdut.xcore.xm3.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xcore.xm3.msky130_fd_pr__nfet_01v8[vdsat])) * 1000
echo "xm3_mv = $&xm3_mv"
let xmr_mv = (abs(@m.xdut.xcore.xmr.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xcore.xmr.msky130_fd_pr__nfet_01v8[vdsat])) * 1000
echo "xmr_mv = $&xmr_mv"
let xmf1_mv = (abs(@m.xdut.xcore.xmf1a.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xcore.xmf1a.msky130_fd_pr__nfet_01v8[vdsat])) * 1000
echo "xmf1_mv = $&xmf1_mv"
let xmf2_mv = (abs(@m.xdut.xcore.xmf2a.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xcore.xmf2a.msky130_fd_pr__nfet_01v8[vdsat])) * 1000
echo "xmf2_mv = $&xmf2_mv"
let xm2_mv = (abs(@m.xdut.xcore.xm2.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xcore.xm2.msky130_fd_pr__nfet_01v8_lvt[vdsat])) * 1000
echo "xm2_mv = $&xm2_mv"
let xm4_mv = (abs(@m.xdut.xcore.xm4.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xcore.xm4.msky130_fd_pr__nfet_01v8_lvt[vdsat])) * 1000
echo "xm4_mv = $&xm4_mv"
.endc
.end
