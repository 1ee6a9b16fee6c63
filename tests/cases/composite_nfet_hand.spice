* Hand copy of the composite_nfet sample
.subckt composite_nfet D G X S VSS
XL0 X G S VSS sky130_fd_pr__nfet_01v8_lvt w=3.4 l=5.9
XL1 X G S VSS sky130_fd_pr__nfet_01v8_lvt w=3.4 l=5.9
XU0 D G X VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=2.5
XU1 D G X VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=2.5
XU2 D G X VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=2.5
XU3 D G X VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=2.5
.ends composite_nfet
