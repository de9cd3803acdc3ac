* run at tt, 1.8 V, -40 C
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_fet_tt.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_res_nom.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_cap_nom.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_global.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_fet.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_bjt.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_diodes.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_resistors.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_capacitors.spice
.include /opt/pdk/sky130A/libs.tech/combined/corners/tt.spice
.include /opt/pdk/sky130A/libs.tech/combined/corners/tt/specialized_cells.spice
.include /opt/pdk/sky130A/libs.tech/combined/rescap/res_typical__cap_typical.spice
.include /opt/pdk/sky130A/libs.tech/combined/rescap/res_typical__cap_typical__lin.spice
.option seed=1 
.temp -40
.param vdd=1.8
.param vmid=0.9
.include "/opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
.include cells.spice
.subckt vf_core inp inn iref vmid q1p q2p q3p q4p q5p q6p q1n q2n q3n q4n q5n q6n  gp gcgp gn gcgn trimo trimi vdd vss
Xsump  inp  dp  gp  gcgp  trimi  iref  vbpc  vbn  vdd  vss  vf_summing
Xsumn  inn  dn  gn  gcgn  trimi  iref  vbpc  vbn  vdd  vss  vf_summing
Xcmfb  sense  trimo  vmid  vbn  vdd  vss  vf_cmfb
Xfanp  dp  q1p  q2p  q3p  q4p  q5p  q6p  sense  vcn  vss  vf_fanout
Xfann  dn  q1n  q2n  q3n  q4n  q5n  q6n  sense  vcn  vss  vf_fanout
Xref   iref  q1p  q2p  q3p  q4p  q5p  q6p  q1n  q2n  q3n  q4n  q5n  q6n  sense  vbpc  vbn  vcn  vdd  vss  vf_references
.ends vf_core
Vdd     vdd    0      {vdd}
Vmid    vmids  0      {vmid}
Rmid    vmids  vmid   50
Iref    iref   0      40u
Rsp     inp    vmids  10k
Csp     inp    vmids  0.2p
Rsn     inn    vmids  10k
Csn     inn    vmids  0.2p
Xcore   inp inn iref vmid q1p q2p q3p q4p q5p q6p q1n q2n q3n q4n q5n q6n        gp gcgp gn gcgn trimo trimi vdd 0  vf_core
Xrst1   q1p q1n vdd vdd vmid vdd 0  vf_reset
Xrst2   q2p q2n vdd vdd vmid vdd 0  vf_reset
Xrst3   q3p q3n vdd vdd vmid vdd 0  vf_reset
Xrst4   q4p q4n vdd vdd vmid vdd 0  vf_reset
Xrst5   q5p q5n vdd vdd vmid vdd 0  vf_reset
Xrst6   q6p q6n vdd vdd vmid vdd 0  vf_reset
Cwinp   inp     0  20f
Cwinn   inn     0  20f
Cwgp    gp      0  5f
Cwgn    gn      0  5f
Cwtrim  trimo   0  10f
Vpbp    gcgp   gp     dc 0 ac 0
Ipbp    0      gp     dc 0 ac 0
Vpbn    gcgn   gn     dc 0 ac 0
Ipbn    0      gn     dc 0 ac 0
Vpcm    trimi  trimo  dc 0 ac 0
Ipcm    0      trimo  dc 0 ac 0
.control
set num_threads=1
save v(gp) v(gcgp) v(gn) v(gcgn) v(trimo) v(trimi) i(vpbp) i(vpbn) i(vpcm)
op
alter vpbp acmag=1
ac dec 40 1e4 1e10
alter vpbp acmag=0
alter ipbp acmag=1
ac dec 40 1e4 1e10
alter ipbp acmag=0
let yb = -i(vpbp)/v(gp)
let ya = (1/v(gp) - yb)*ac1.v(gcgp) - ac1.i(vpbp)
let tloop = (1/v(gp) - yb - ya)/(ya + yb)
let loop_db = db(tloop)
let loop_deg = 180/pi*cph(tloop)
meas ac crossing_boost_p_hz when loop_db=0 fall=1
meas ac phase_boost_p find loop_deg at=crossing_boost_p_hz
let pm_boost_p_deg = 180 + phase_boost_p
print pm_boost_p_deg
alter vpbn acmag=1
ac dec 40 1e4 1e10
alter vpbn acmag=0
alter ipbn acmag=1
ac dec 40 1e4 1e10
alter ipbn acmag=0
let yb = -i(vpbn)/v(gn)
let ya = (1/v(gn) - yb)*ac3.v(gcgn) - ac3.i(vpbn)
let tloop = (1/v(gn) - yb - ya)/(ya + yb)
let loop_db = db(tloop)
let loop_deg = 180/pi*cph(tloop)
meas ac crossing_boost_n_hz when loop_db=0 fall=1
meas ac phase_boost_n find loop_deg at=crossing_boost_n_hz
let pm_boost_n_deg = 180 + phase_boost_n
print pm_boost_n_deg
alter vpcm acmag=1
ac dec 40 1e4 1e10
alter vpcm acmag=0
alter ipcm acmag=1
ac dec 40 1e4 1e10
alter ipcm acmag=0
let yb = -i(vpcm)/v(trimo)
let ya = (1/v(trimo) - yb)*ac5.v(trimi) - ac5.i(vpcm)
let tloop = (1/v(trimo) - yb - ya)/(ya + yb)
let loop_db = db(tloop)
let loop_deg = 180/pi*cph(tloop)
meas ac crossing_cm_hz when loop_db=0 fall=1
meas ac phase_cm find loop_deg at=crossing_cm_hz
let pm_cm_deg = 180 + phase_cm
let phase_margin_deg = pm_cm_deg
if ac2.pm_boost_p_deg < phase_margin_deg
let phase_margin_deg = ac2.pm_boost_p_deg
end
if ac4.pm_boost_n_deg < phase_margin_deg
let phase_margin_deg = ac4.pm_boost_n_deg
end
print pm_cm_deg
print phase_margin_deg
.endc
.param vdd=1.8
.param vmid=0.9
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.param signoff_spare0=0 signoff_spare1=0 signoff_spare2=0 signoff_spare3=0 signoff_spare4=0 signoff_spare5=0 signoff_spare6=0 signoff_spare7=0 signoff_spare8=0 signoff_spare9=0 signoff_spare10=0 signoff_spare11=0 signoff_spare12=0 signoff_spare13=0 signoff_spare14=0 signoff_spare15=0 signoff_spare16=0 signoff_spare17=0 signoff_spare18=0 signoff_spare19=0 signoff_spare20=0 signoff_spare21=0 signoff_spare22=0 signoff_spare23=0 signoff_spare24=0 signoff_spare25=0 signoff_spare26=0 signoff_spare27=0 signoff_spare28=0 signoff_spare29=0 signoff_spare30=0 signoff_spare31=0 signoff_spare32=0 signoff_spare33=0 signoff_spare34=0 signoff_spare35=0 signoff_spare36=0 signoff_spare37=0 signoff_spare38=0 signoff_spare39=0 signoff_spare40=0 signoff_spare41=0 signoff_spare42=0 signoff_spare43=0 signoff_spare44=0 signoff_spare45=0 signoff_spare46=0 signoff_spare47=0 signoff_spare48=0 signoff_spare49=0 signoff_spare50=0 signoff_spare51=0 signoff_spare52=0 signoff_spare53=0 signoff_spare54=0 signoff_spare55=0 signoff_spare56=0 signoff_spare57=0 signoff_spare58=0 signoff_spare59=0 signoff_spare60=0 signoff_spare61=0 signoff_spare62=0 signoff_spare63=0 signoff_spare64=0 signoff_spare65=0 signoff_spare66=0 signoff_spare67=0 signoff_spare68=0 signoff_spare69=0 signoff_spare70=0 signoff_spare71=0 signoff_spare72=0 signoff_spare73=0 signoff_spare74=0 signoff_spare75=0 signoff_spare76=0 signoff_spare77=0 signoff_spare78=0 signoff_spare79=0 signoff_spare80=0 signoff_spare81=0 signoff_spare82=0 signoff_spare83=0 signoff_spare84=0 signoff_spare85=0 signoff_spare86=0 signoff_spare87=0 signoff_spare88=0 signoff_spare89=0 signoff_spare90=0 signoff_spare91=0 signoff_spare92=0 signoff_spare93=0 signoff_spare94=0 signoff_spare95=0 signoff_spare96=0 signoff_spare97=0 signoff_spare98=0 signoff_spare99=0
.end
