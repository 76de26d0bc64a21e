* fl_nand2_atop leakage states, sky130 tt_025C_1v80 shipped
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include "/opt/pdk/sky130A/libs.tech/combined/continuous/parameters_fet_tt.spice"
.include "/opt/pdk/sky130A/libs.tech/combined/continuous/parameters_res_nom.spice"
.include "/opt/pdk/sky130A/libs.tech/combined/continuous/parameters_cap_nom.spice"
.include "/opt/pdk/sky130A/libs.tech/combined/continuous/models_global.spice"
.include "/opt/pdk/sky130A/libs.tech/combined/continuous/models_fet.spice"
.include "/opt/pdk/sky130A/libs.tech/combined/continuous/models_bjt.spice"
.include "/opt/pdk/sky130A/libs.tech/combined/continuous/models_diodes.spice"
.include "/opt/pdk/sky130A/libs.tech/combined/continuous/models_resistors.spice"
.include "/opt/pdk/sky130A/libs.tech/combined/continuous/models_capacitors.spice"
.include "/opt/pdk/sky130A/libs.tech/combined/corners/tt.spice"
.include "/opt/pdk/sky130A/libs.tech/combined/corners/tt/specialized_cells.spice"
.include "/opt/pdk/sky130A/libs.tech/combined/rescap/res_typical__cap_typical.spice"
.include "/opt/pdk/sky130A/libs.tech/combined/rescap/res_typical__cap_typical__lin.spice"
.temp 25
.option gmin=1e-18 abstol=1e-17 reltol=1e-6 itl1=20000
* abstol comes from the kit record. On sky130 at abstol 1e-18 Newton failed from the zero start in several cells,
* and in the sized NAND3 and NOR3 at gmin 1e-20 only the transient operating point was left. At 1e-17 every state
* converged without stepping, and the NAND2, NOR3 and o21ai states that converged both ways moved by less than 1e-4
* of p_total. On IHP SG13G2 a gate current on a net at 1.2 V moved between Newton iterations in steps of 5.6e-17 A,
* so the cells with wide devices settled only at 1e-16. The six minimum-size cells, which settle at both, moved by
* less than 2e-11 of p_total between 1e-17 and 1e-16.
* The kit's extracted nor3_1 needed between 5500 and 6000 Newton iterations from the zero start, and at the
* former limit of 500 it fell back to stepping.

* supplies and inputs
vsrc_vpwr VPWR 0 1.8
vsrc_vpb VPB 0 1.8
vsrc_vgnd VGND 0 0
vsrc_vnb VNB 0 0
vsrc_a A 0 0
vsrc_b B 0 0

* devices with a 0 V probe on every terminal
xmpa probe_xmpa_d probe_xmpa_g probe_xmpa_s probe_xmpa_b sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0567 as=0.1092 pd=0.69 ps=1.36
vprobe_xmpa_d Y probe_xmpa_d 0
vprobe_xmpa_g A probe_xmpa_g 0
vprobe_xmpa_s VPWR probe_xmpa_s 0
vprobe_xmpa_b VPB probe_xmpa_b 0
xmpb probe_xmpb_d probe_xmpb_g probe_xmpb_s probe_xmpb_b sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0567 as=0.1092 pd=0.69 ps=1.36
vprobe_xmpb_d Y probe_xmpb_d 0
vprobe_xmpb_g B probe_xmpb_g 0
vprobe_xmpb_s VPWR probe_xmpb_s 0
vprobe_xmpb_b VPB probe_xmpb_b 0
xmna probe_xmna_d probe_xmna_g probe_xmna_s probe_xmna_b sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1092 as=0.0567 pd=1.36 ps=0.69
vprobe_xmna_d Y probe_xmna_d 0
vprobe_xmna_g A probe_xmna_g 0
vprobe_xmna_s stack probe_xmna_s 0
vprobe_xmna_b VNB probe_xmna_b 0
xmnb probe_xmnb_d probe_xmnb_g probe_xmnb_s probe_xmnb_b sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0567 as=0.1092 pd=0.69 ps=1.36
vprobe_xmnb_d stack probe_xmnb_d 0
vprobe_xmnb_g B probe_xmnb_g 0
vprobe_xmnb_s VGND probe_xmnb_s 0
vprobe_xmnb_b VNB probe_xmnb_b 0

.save all
.save @m.xmpa.msky130_fd_pr__pfet_01v8[igs] @m.xmpa.msky130_fd_pr__pfet_01v8[igd] @m.xmpa.msky130_fd_pr__pfet_01v8[igb] @m.xmpa.msky130_fd_pr__pfet_01v8[igcs] @m.xmpa.msky130_fd_pr__pfet_01v8[igcd] @m.xmpa.msky130_fd_pr__pfet_01v8[igidl] @m.xmpa.msky130_fd_pr__pfet_01v8[igisl] @m.xmpa.msky130_fd_pr__pfet_01v8[isub] @m.xmpa.msky130_fd_pr__pfet_01v8[ibd] @m.xmpa.msky130_fd_pr__pfet_01v8[ibs] @m.xmpb.msky130_fd_pr__pfet_01v8[igs] @m.xmpb.msky130_fd_pr__pfet_01v8[igd] @m.xmpb.msky130_fd_pr__pfet_01v8[igb] @m.xmpb.msky130_fd_pr__pfet_01v8[igcs] @m.xmpb.msky130_fd_pr__pfet_01v8[igcd] @m.xmpb.msky130_fd_pr__pfet_01v8[igidl] @m.xmpb.msky130_fd_pr__pfet_01v8[igisl] @m.xmpb.msky130_fd_pr__pfet_01v8[isub] @m.xmpb.msky130_fd_pr__pfet_01v8[ibd] @m.xmpb.msky130_fd_pr__pfet_01v8[ibs] @m.xmna.msky130_fd_pr__nfet_01v8[igs] @m.xmna.msky130_fd_pr__nfet_01v8[igd] @m.xmna.msky130_fd_pr__nfet_01v8[igb] @m.xmna.msky130_fd_pr__nfet_01v8[igcs] @m.xmna.msky130_fd_pr__nfet_01v8[igcd] @m.xmna.msky130_fd_pr__nfet_01v8[igidl] @m.xmna.msky130_fd_pr__nfet_01v8[igisl] @m.xmna.msky130_fd_pr__nfet_01v8[isub] @m.xmna.msky130_fd_pr__nfet_01v8[ibd] @m.xmna.msky130_fd_pr__nfet_01v8[ibs] @m.xmnb.msky130_fd_pr__nfet_01v8[igs] @m.xmnb.msky130_fd_pr__nfet_01v8[igd] @m.xmnb.msky130_fd_pr__nfet_01v8[igb] @m.xmnb.msky130_fd_pr__nfet_01v8[igcs] @m.xmnb.msky130_fd_pr__nfet_01v8[igcd] @m.xmnb.msky130_fd_pr__nfet_01v8[igidl] @m.xmnb.msky130_fd_pr__nfet_01v8[igisl] @m.xmnb.msky130_fd_pr__nfet_01v8[isub] @m.xmnb.msky130_fd_pr__nfet_01v8[ibd] @m.xmnb.msky130_fd_pr__nfet_01v8[ibs]

.control
set num_threads=1
set filetype=binary
set appendwrite
foreach gmin_step 1e-18 1e-20
  option gmin=$gmin_step
  let state = 0
  while state < 4
    * each state is solved twice, with 0 V at the ground rail and at the power rail
    foreach reference 0 1.8
      let level_vpwr = 1.8 - $reference
      alter vsrc_vpwr dc = $&level_vpwr
      let level_vpb = 1.8 - $reference
      alter vsrc_vpb dc = $&level_vpb
      let level_vgnd = 0 - $reference
      alter vsrc_vgnd dc = $&level_vgnd
      let level_vnb = 0 - $reference
      alter vsrc_vnb dc = $&level_vnb
      let level_a = 1.8 * (floor(state / 2) - 2 * floor(state / 4)) - $reference
      alter vsrc_a dc = $&level_a
      let level_b = 1.8 * (floor(state / 1) - 2 * floor(state / 2)) - $reference
      alter vsrc_b dc = $&level_b
      op
      let state_index = const.state
      let gmin_value = $gmin_step
      let reference_level = $reference
      write states.raw
      setplot const
    end
    let state = state + 1
  end
end
quit
.endc
.end
