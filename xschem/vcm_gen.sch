v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Common-mode reference} -240 -420 0 0 0.6 0.6 {}
T {vcm = vref / 2} -240 -360 0 0 0.3 0.3 {}
C {iopin.sym} -220 -280 0 1 {name=p1 lab=vref}
C {opin.sym} -220 -250 0 0 {name=p2 lab=vcm}
C {iopin.sym} -220 -220 0 1 {name=p3 lab=vss}
T {Two equal res_high_po halves of about 31 kohm each
draw about 20 uA from vref at tt.} 0 -420 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 20 -300 0 0 {name=R1
W=0.35
L=30
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 20 -330 0 1 {name=l4 lab=vref}
C {lab_pin.sym} 20 -270 0 1 {name=l5 lab=vcm}
C {lab_pin.sym} 0 -300 0 0 {name=l6 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 20 -160 0 0 {name=R2
W=0.35
L=30
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 20 -190 0 1 {name=l7 lab=vcm}
C {lab_pin.sym} 20 -130 0 1 {name=l8 lab=vss}
C {lab_pin.sym} 0 -160 0 0 {name=l9 lab=vss}
T {vref decoupling: 16 MIM plates of 42.5 um square give
58 pF at tt and 51 pF at the low-cap corner.} 200 -420 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 220 -300 0 0 {name=C1 model=cap_mim_m3_1 W=42.5 L=42.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 220 -330 0 1 {name=l10 lab=vref}
C {lab_pin.sym} 220 -270 0 1 {name=l11 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 -300 0 0 {name=C2 model=cap_mim_m3_1 W=42.5 L=42.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 320 -330 0 1 {name=l12 lab=vref}
C {lab_pin.sym} 320 -270 0 1 {name=l13 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 -300 0 0 {name=C3 model=cap_mim_m3_1 W=42.5 L=42.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 420 -330 0 1 {name=l14 lab=vref}
C {lab_pin.sym} 420 -270 0 1 {name=l15 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 -300 0 0 {name=C4 model=cap_mim_m3_1 W=42.5 L=42.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 520 -330 0 1 {name=l16 lab=vref}
C {lab_pin.sym} 520 -270 0 1 {name=l17 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 620 -300 0 0 {name=C5 model=cap_mim_m3_1 W=42.5 L=42.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 620 -330 0 1 {name=l18 lab=vref}
C {lab_pin.sym} 620 -270 0 1 {name=l19 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 -300 0 0 {name=C6 model=cap_mim_m3_1 W=42.5 L=42.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 720 -330 0 1 {name=l20 lab=vref}
C {lab_pin.sym} 720 -270 0 1 {name=l21 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 820 -300 0 0 {name=C7 model=cap_mim_m3_1 W=42.5 L=42.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 820 -330 0 1 {name=l22 lab=vref}
C {lab_pin.sym} 820 -270 0 1 {name=l23 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 920 -300 0 0 {name=C8 model=cap_mim_m3_1 W=42.5 L=42.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 920 -330 0 1 {name=l24 lab=vref}
C {lab_pin.sym} 920 -270 0 1 {name=l25 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 220 -160 0 0 {name=C9 model=cap_mim_m3_1 W=42.5 L=42.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 220 -190 0 1 {name=l26 lab=vref}
C {lab_pin.sym} 220 -130 0 1 {name=l27 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 -160 0 0 {name=C10 model=cap_mim_m3_1 W=42.5 L=42.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 320 -190 0 1 {name=l28 lab=vref}
C {lab_pin.sym} 320 -130 0 1 {name=l29 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 -160 0 0 {name=C11 model=cap_mim_m3_1 W=42.5 L=42.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 420 -190 0 1 {name=l30 lab=vref}
C {lab_pin.sym} 420 -130 0 1 {name=l31 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 -160 0 0 {name=C12 model=cap_mim_m3_1 W=42.5 L=42.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 520 -190 0 1 {name=l32 lab=vref}
C {lab_pin.sym} 520 -130 0 1 {name=l33 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 620 -160 0 0 {name=C13 model=cap_mim_m3_1 W=42.5 L=42.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 620 -190 0 1 {name=l34 lab=vref}
C {lab_pin.sym} 620 -130 0 1 {name=l35 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 -160 0 0 {name=C14 model=cap_mim_m3_1 W=42.5 L=42.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 720 -190 0 1 {name=l36 lab=vref}
C {lab_pin.sym} 720 -130 0 1 {name=l37 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 820 -160 0 0 {name=C15 model=cap_mim_m3_1 W=42.5 L=42.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 820 -190 0 1 {name=l38 lab=vref}
C {lab_pin.sym} 820 -130 0 1 {name=l39 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 920 -160 0 0 {name=C16 model=cap_mim_m3_1 W=42.5 L=42.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 920 -190 0 1 {name=l40 lab=vref}
C {lab_pin.sym} 920 -130 0 1 {name=l41 lab=vss}
T {vcm decoupling: 3 plates, about 11 pF, hold vcm while
the bottom plates return to it at the end of a conversion.} 200 0 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 220 100 0 0 {name=C17 model=cap_mim_m3_1 W=42.5 L=42.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 220 70 0 1 {name=l42 lab=vcm}
C {lab_pin.sym} 220 130 0 1 {name=l43 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 100 0 0 {name=C18 model=cap_mim_m3_1 W=42.5 L=42.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 320 70 0 1 {name=l44 lab=vcm}
C {lab_pin.sym} 320 130 0 1 {name=l45 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 100 0 0 {name=C19 model=cap_mim_m3_1 W=42.5 L=42.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 420 70 0 1 {name=l46 lab=vcm}
C {lab_pin.sym} 420 130 0 1 {name=l47 lab=vss}
