* Hand copy of the composite_pfet sample
.subckt composite_pfet D G X S VDD
XL0 X G S VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=5.9
XL1 X G S VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=5.9
XU0 D G X VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1.2
XU1 D G X VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1.2
XU2 D G X VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1.2
XU3 D G X VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1.2
XU4 D G X VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1.2
XU5 D G X VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1.2
XU6 D G X VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1.2
XU7 D G X VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1.2
XU8 D G X VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1.2
XU9 D G X VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1.2
XU10 D G X VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1.2
XU11 D G X VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1.2
.ends composite_pfet
