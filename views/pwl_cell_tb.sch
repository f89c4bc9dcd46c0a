v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pwl_cell at the 150/250 programming: I_H 100 uA, I_L 150 uA, I_R 250 uA, IB 37.5 uA, ix drawn out of IX} -40 -400 0 0 0.4 0.4 {}
T {each output loaded by the input of the next stage, a diode-connected hv PMOS 400/1 um} -40 -360 0 0 0.3 0.3 {}
N 720 -120 720 -90 {lab=load1}
N 880 -120 880 -90 {lab=load2}
C {pwl_cell.sym} 400 0 0 0 {name=xdut}
C {devices/lab_pin.sym} 400 -80 0 0 {name=p1 lab=vdd}
C {devices/gnd.sym} 400 80 0 0 {name=l1 lab=GND}
C {devices/lab_pin.sym} 300 -40 0 0 {name=p26 lab=ib}
C {devices/lab_pin.sym} 300 -20 0 0 {name=p2 lab=ih}
C {devices/lab_pin.sym} 300 0 0 0 {name=p3 lab=il}
C {devices/lab_pin.sym} 300 20 0 0 {name=p4 lab=ir}
C {devices/lab_pin.sym} 300 40 0 0 {name=p5 lab=ix}
C {devices/lab_pin.sym} 500 -10 0 1 {name=p6 lab=i1}
C {devices/lab_pin.sym} 500 10 0 1 {name=p7 lab=i2}
C {devices/vsource.sym} -20 -200 0 0 {name=vdd value=1.8}
C {devices/lab_pin.sym} -20 -230 0 0 {name=p8 lab=vdd}
C {devices/gnd.sym} -20 -170 0 0 {name=l2 lab=GND}
C {devices/isource.sym} 80 -200 0 0 {name=iih value=100u}
C {devices/lab_pin.sym} 80 -230 0 0 {name=p9 lab=vdd}
C {devices/lab_pin.sym} 80 -170 0 0 {name=p10 lab=ih}
C {devices/isource.sym} 160 -200 0 0 {name=iil value=150u}
C {devices/lab_pin.sym} 160 -230 0 0 {name=p11 lab=vdd}
C {devices/lab_pin.sym} 160 -170 0 0 {name=p12 lab=il}
C {devices/isource.sym} 240 -200 0 0 {name=iir value=250u}
C {devices/lab_pin.sym} 240 -230 0 0 {name=p13 lab=vdd}
C {devices/lab_pin.sym} 240 -170 0 0 {name=p14 lab=ir}
C {devices/isource.sym} 320 -200 0 0 {name=iib value=37.5u}
C {devices/lab_pin.sym} 320 -230 0 0 {name=p27 lab=vdd}
C {devices/lab_pin.sym} 320 -170 0 0 {name=p28 lab=ib}
C {devices/isource.sym} 160 120 0 0 {name=iix value=200u}
C {devices/lab_pin.sym} 160 90 0 0 {name=p15 lab=ix}
C {devices/gnd.sym} 160 150 0 0 {name=l3 lab=GND}
C {devices/ammeter.sym} 720 -60 0 0 {name=vmeter1}
C {devices/lab_pin.sym} 720 -30 0 0 {name=p16 lab=i1}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -150 0 0 {name=xload1
l=1u
w=400u
ng=40
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 680 -150 0 0 {name=p17 lab=load1}
C {devices/lab_pin.sym} 720 -120 0 1 {name=p24 lab=load1}
C {devices/lab_pin.sym} 720 -180 0 1 {name=p18 lab=vdd}
C {devices/lab_pin.sym} 720 -150 0 1 {name=p19 lab=vdd}
C {devices/ammeter.sym} 880 -60 0 0 {name=vmeter2}
C {devices/lab_pin.sym} 880 -30 0 0 {name=p20 lab=i2}
C {sg13g2_pr/sg13_hv_pmos.sym} 860 -150 0 0 {name=xload2
l=1u
w=400u
ng=40
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 840 -150 0 0 {name=p21 lab=load2}
C {devices/lab_pin.sym} 880 -120 0 1 {name=p25 lab=load2}
C {devices/lab_pin.sym} 880 -180 0 1 {name=p22 lab=vdd}
C {devices/lab_pin.sym} 880 -150 0 1 {name=p23 lab=vdd}
C {devices/code_shown.sym} -40 240 0 0 {name=models only_toplevel=true
format="tcleval( @value )"
value="
.lib $::MODELS_NGSPICE/cornerMOSlv.lib mos_tt
.lib $::MODELS_NGSPICE/cornerMOShv.lib mos_tt
.lib $::MODELS_NGSPICE/cornerHBT.lib hbt_typ
.lib $::MODELS_NGSPICE/cornerRES.lib res_typ
.lib $::MODELS_NGSPICE/cornerCAP.lib cap_typ
"}
C {devices/code_shown.sym} 460 240 0 0 {name=control only_toplevel=true
value="
.control
save all
op
print i(vmeter1) i(vmeter2) v(ix)
dc iix 0 300u 2u
wrdata pwl_cell_tb.txt i(vmeter1) i(vmeter2) v(ix)
.endc
"}
