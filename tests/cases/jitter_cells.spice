* cells of a jitter run: the delay cell between two other subcircuits
.subckt converter_load INP INN VBN VDD VSS
XMT TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.44 nf=1
XMIP VDD INP TAIL VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1
XMIN VDD INN TAIL VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1
.ends
.subckt delay_cell INP INN OUTP OUTN VBP VBN VDD VSS
*.PININFO INP:I INN:I OUTP:O OUTN:O VBP:I VBN:I VDD:B VSS:B
XMLN1 OUTN OUTN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=2
+ ad='int((nf+1)/2) * W/nf * 0.29'
XMLN2 OUTN VBP VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=2
XMLP1 OUTP OUTP VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=2
XMLP2 OUTP VBP VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=2
XMIP OUTN INP TAIL VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=2
XMIN OUTP INN TAIL VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=2
XMT TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=24 nf=8
CWP OUTP VSS 2f m=1
CWN OUTN VSS 2f m=1
.ends
.subckt sampler CLK INP INN Q QB VDD VSS
XMT TAIL CLK VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=2
.ends
