* ref
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
vdd vdd 0 1.8
xp1 pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=3.57 l=1
xp2 nb pb vdd vdd sky130_fd_pr__pfet_01v8 w=3.57 l=1
xn1 nb nb 0 0 sky130_fd_pr__nfet_01v8 w=6.85 l=1
xn2 pb nb x 0 sky130_fd_pr__nfet_01v8 w=6.85 l=1 m=4
xr0 x vdd r1 0 sky130_fd_pr__nfet_01v8 w=2 l=4
xr1 r1 vdd r2 0 sky130_fd_pr__nfet_01v8 w=2 l=4
xr2 r2 vdd r3 0 sky130_fd_pr__nfet_01v8 w=2 l=4
xr3 r3 vdd 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4
xs1 pb su 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1
xs2 su 0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20
xs3 su nb 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.5
.control
op
print @m.xn1.msky130_fd_pr__nfet_01v8[id]
.endc
.end
