* Eight levels through 1 kOhm, one a frame

* Levels alternate low and high so that every frame steps by 0.6 V or more,
* the first frame after reset included (0.3 V before it). Each new level is
* applied in the middle of the previous conversion, while the switch is open.
.param lv1=0.95 lv2=0.35 lv3=1.05 lv4=0.45 lv5=1.15 lv6=0.55 lv7=1.25 lv8=0.65
.param tstep1={tstart+3*tper} tframe={12*tper} tmid={tstart+11*tper}
vin vsrc 0 pwl(0 0.3 {tstep1} 0.3 {tstep1+1n} {lv1}
+ {tmid} {lv1} {tmid+1n} {lv2}
+ {tmid+tframe} {lv2} {tmid+tframe+1n} {lv3}
+ {tmid+2*tframe} {lv3} {tmid+2*tframe+1n} {lv4}
+ {tmid+3*tframe} {lv4} {tmid+3*tframe+1n} {lv5}
+ {tmid+4*tframe} {lv5} {tmid+4*tframe+1n} {lv6}
+ {tmid+5*tframe} {lv6} {tmid+5*tframe+1n} {lv7}
+ {tmid+6*tframe} {lv7} {tmid+6*tframe+1n} {lv8})
