v {xschem version=3.4.7 file_version=1.2
* ANSLO wake-up test schematic
}
G {}
K {}
V {}
S {}
E {}
N 120 -30 185 -30 {lab=en}
N 185 -30 250 -30 {lab=en}
N 120 0 185 0 {lab=clamp}
N 185 0 250 0 {lab=clamp}
C {anslo_seq.sym} 0 0 0 0 {name=xseq}
C {anslo.sym} 400 0 0 0 {name=xlna}
C {ipin.sym} -120 -30 0 0 {name=p1 lab=clk}
C {ipin.sym} -120 0 0 0 {name=p2 lab=rst_n}
C {ipin.sym} -120 30 0 0 {name=p3 lab=pd}
C {opin.sym} 120 30 0 0 {name=p4 lab=ready}
C {iopin.sym} 0 -80 0 0 {name=p5 lab=vdd}
C {iopin.sym} 0 80 0 0 {name=p6 lab=vss}
C {lab_wire.sym} 185 -30 0 0 {name=p7 sig_type=std_logic lab=en}
C {lab_wire.sym} 185 0 0 0 {name=p8 sig_type=std_logic lab=clamp}
C {ipin.sym} 250 -110 0 0 {name=p9 lab=rf_inp}
C {ipin.sym} 250 -80 0 0 {name=p10 lab=rf_inn}
C {ipin.sym} 250 40 0 0 {name=p11 lab=b3}
C {ipin.sym} 250 60 0 0 {name=p12 lab=b2}
C {ipin.sym} 250 80 0 0 {name=p13 lab=b1}
C {ipin.sym} 250 100 0 0 {name=p14 lab=b0}
C {opin.sym} 550 -110 0 0 {name=p15 lab=outp}
C {opin.sym} 550 -80 0 0 {name=p16 lab=outn}
C {lab_pin.sym} 400 -160 0 0 {name=p17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 400 160 0 0 {name=p18 sig_type=std_logic lab=vss}
