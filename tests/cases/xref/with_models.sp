* deck loading a model library of its own
.lib nokit/models.lib tt
X1 d g 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1
