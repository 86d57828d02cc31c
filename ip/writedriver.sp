* Write driver
.subckt writedriver dl dlb din wen vdd vss

* invert din
xinv_n din_b din vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, drives one gate
xinv_p din_b din vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, drives one gate

* pull dl low for a 0
xen_dl dl wen mid_dl vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.126 pd=2.26 ps=1.98 $ writes at sf through the mux
xdata_dl mid_dl din_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.126 as=0.244 pd=1.98 ps=2.26 $ writes at sf through the mux

* pull dlb low for a 1
xen_dlb dlb wen mid_dlb vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.126 pd=2.26 ps=1.98 $ writes at sf through the mux
xdata_dlb mid_dlb din vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.126 as=0.244 pd=1.98 ps=2.26 $ writes at sf through the mux
.ends writedriver
