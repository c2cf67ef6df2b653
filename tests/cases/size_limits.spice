* test case: transistor sizes at and just past the reader's limits
.subckt limits d g s b
* at the limits
xone d g s b sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=1
xnf1 d g s b sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=2 nf=1
* just past
xhalf d g s b sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=2.5
xzero d g s b sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=0
xnf2 d g s b sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=2
xnow d g s b sky130_fd_pr__nfet_01v8 l=0.15
xnol d g s b sky130_fd_pr__nfet_01v8 w=1
xw0 d g s b sky130_fd_pr__nfet_01v8 w=0 l=0.15
xl0 d g s b sky130_fd_pr__nfet_01v8 w=1 l=0
.ends
