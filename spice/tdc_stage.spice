* tdc_stage: delay-line inverter
.subckt tdc_stage vdd vss in out
* pull-down, with a flop's two input inverters and 1.5 fF of wire sets about 40 ps at tt
xn out in vss vss sky130_fd_pr__nfet_01v8 w=1.1 l=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78
* pull-up, 2.5x the pull-down so rising and falling steps match
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18
.ends tdc_stage
