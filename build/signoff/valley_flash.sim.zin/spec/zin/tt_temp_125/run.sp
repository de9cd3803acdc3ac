* run at tt, 1.8 V, 125 C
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
.temp 125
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
.subckt vf_quantizer inp inn clk iref vmid t1 t2 t3 t4 t5 t6 vdd vss
Xcore  inp inn iref vmid q1p q2p q3p q4p q5p q6p q1n q2n q3n q4n q5n q6n       gp gp gn gn trim trim vdd vss  vf_core
Xclk   clk strobe vdd vss  vf_clocks
Xcmp1  q1n q1p strobe t1 tb1 done1 vdd vss  vf_comparator
Xcmp2  q2n q2p strobe t2 tb2 done2 vdd vss  vf_comparator
Xcmp3  q3n q3p strobe t3 tb3 done3 vdd vss  vf_comparator
Xcmp4  q4n q4p strobe t4 tb4 done4 vdd vss  vf_comparator
Xcmp5  q5n q5p strobe t5 tb5 done5 vdd vss  vf_comparator
Xcmp6  q6n q6p strobe t6 tb6 done6 vdd vss  vf_comparator
Xrst1  q1p q1n strobe done1 vmid vdd vss  vf_reset
Xrst2  q2p q2n strobe done2 vmid vdd vss  vf_reset
Xrst3  q3p q3n strobe done3 vmid vdd vss  vf_reset
Xrst4  q4p q4n strobe done4 vmid vdd vss  vf_reset
Xrst5  q5p q5n strobe done5 vmid vdd vss  vf_reset
Xrst6  q6p q6n strobe done6 vmid vdd vss  vf_reset
Cwinp   inp     vss  20f
Cwinn   inn     vss  20f
Cwgp    gp      vss  5f
Cwgn    gn      vss  5f
Cwtrim  trim    vss  10f
Cwstb   strobe  vss  60f
Cwq1p   q1p     vss  10f
Cwq2p   q2p     vss  10f
Cwq3p   q3p     vss  10f
Cwq4p   q4p     vss  10f
Cwq5p   q5p     vss  10f
Cwq6p   q6p     vss  10f
Cwq1n   q1n     vss  10f
Cwq2n   q2n     vss  10f
Cwq3n   q3n     vss  10f
Cwq4n   q4n     vss  10f
Cwq5n   q5n     vss  10f
Cwq6n   q6n     vss  10f
Cwt1    t1      vss  5f
Cwt2    t2      vss  5f
Cwt3    t3      vss  5f
Cwt4    t4      vss  5f
Cwt5    t5      vss  5f
Cwt6    t6      vss  5f
.ends vf_quantizer
.param tclk  = 3.33333n
.param tclk0 = 2n
.param tedge = 50p
Vdd     vdd    0      {vdd}
Vmid    vmids  0      {vmid}
Rmid    vmids  vmid   50
Iref    iref   0      40u
Rclk    clks   clk    100
Gip     vmids  inp    id  0  0.5u
Rsp     inp    vmids  10k
Csp     inp    vmids  0.2p
Gin     inn    vmids  id  0  0.5u
Rsn     inn    vmids  10k
Csn     inn    vmids  0.2p
Xdut    inp inn clk iref vmid t1 t2 t3 t4 t5 t6 vdd 0  vf_quantizer
Xload1  t1  0 0 vdd vdd  y1  sky130_fd_sc_hd__inv_2
Xload2  t2  0 0 vdd vdd  y2  sky130_fd_sc_hd__inv_2
Xload3  t3  0 0 vdd vdd  y3  sky130_fd_sc_hd__inv_2
Xload4  t4  0 0 vdd vdd  y4  sky130_fd_sc_hd__inv_2
Xload5  t5  0 0 vdd vdd  y5  sky130_fd_sc_hd__inv_2
Xload6  t6  0 0 vdd vdd  y6  sky130_fd_sc_hd__inv_2
Vclk    clks  0  {vdd}
Vid     id    0  0
Iacp    vmids inp  dc 0 ac 0
Iacn    vmids inn  dc 0 ac 0
.control
set num_threads=1
save v(inp) v(inn)
op
alter iacp acmag=1
ac dec 20 1e5 1e8
let zp = mag(1/(1/v(inp) - 1e-4 - j(2*pi*frequency*0.2e-12)))
meas ac zinp_max_ohm max zp
alter iacp acmag=0
alter iacn acmag=1
ac dec 20 1e5 1e8
let zn = mag(1/(1/v(inn) - 1e-4 - j(2*pi*frequency*0.2e-12)))
meas ac zinn_max_ohm max zn
let zin_max_ohm = zinn_max_ohm
if ac1.zinp_max_ohm > zinn_max_ohm
let zin_max_ohm = ac1.zinp_max_ohm
end
print zin_max_ohm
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
