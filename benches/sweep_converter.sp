* kerf-tdc whole converter, dense sweep: the sweep bench's schedule through the conditioner and encoder

.include cells/tdc.spice
.include benches/harness.inc

* SCHEDULE
* As in the sweep bench, with the code of each conversion registered by the next stop edge and
* one more stop edge at the end for the last code.
* Both sources are PWL: the simulator stepped over whole 50 ps edges of a periodic pulse source.
.param t0=10n period=20n high=9n edge=50p walk=9.5n short=-1n long=2n register=2n
.param point1=1n point2=1n point3=1n point4=1n point5=1n point6=1n point7=1n point8=1n point9=1n
+ point10=1n point11=1n point12=1n point13=1n point14=1n point15=1n point16=1n point17=1n
+ point18=1n point19=1n point20=1n point21=1n point22=1n point23=1n point24=1n point25=1n
+ point26=1n point27=1n point28=1n point29=1n point30=1n point31=1n point32=1n point33=1n
+ point34=1n
.csparam half={vdd/2}
.csparam points=34
.csparam t_end={t0+137*period+register+4n}
vref_src ref_src 0 pwl(0 0
+ {t0+0*period} 0 {t0+0*period+edge} {vdd} {t0+0*period+11n} {vdd} {t0+0*period+11n+edge} 0
+ {t0+1*period} 0 {t0+1*period+edge} {vdd} {t0+1*period+11n} {vdd} {t0+1*period+11n+edge} 0
+ {t0+2*period} 0 {t0+2*period+edge} {vdd} {t0+2*period+11n} {vdd} {t0+2*period+11n+edge} 0
+ {t0+3*period} 0 {t0+3*period+edge} {vdd} {t0+3*period+11n} {vdd} {t0+3*period+11n+edge} 0
+ {t0+4*period} 0 {t0+4*period+edge} {vdd} {t0+4*period+11n} {vdd} {t0+4*period+11n+edge} 0
+ {t0+5*period} 0 {t0+5*period+edge} {vdd} {t0+5*period+11n} {vdd} {t0+5*period+11n+edge} 0
+ {t0+6*period} 0 {t0+6*period+edge} {vdd} {t0+6*period+11n} {vdd} {t0+6*period+11n+edge} 0
+ {t0+7*period} 0 {t0+7*period+edge} {vdd} {t0+7*period+11n} {vdd} {t0+7*period+11n+edge} 0
+ {t0+8*period} 0 {t0+8*period+edge} {vdd} {t0+8*period+11n} {vdd} {t0+8*period+11n+edge} 0
+ {t0+9*period} 0 {t0+9*period+edge} {vdd} {t0+9*period+11n} {vdd} {t0+9*period+11n+edge} 0
+ {t0+10*period} 0 {t0+10*period+edge} {vdd} {t0+10*period+11n} {vdd} {t0+10*period+11n+edge} 0
+ {t0+11*period} 0 {t0+11*period+edge} {vdd} {t0+11*period+11n} {vdd} {t0+11*period+11n+edge} 0
+ {t0+12*period} 0 {t0+12*period+edge} {vdd} {t0+12*period+11n} {vdd} {t0+12*period+11n+edge} 0
+ {t0+13*period} 0 {t0+13*period+edge} {vdd} {t0+13*period+11n} {vdd} {t0+13*period+11n+edge} 0
+ {t0+14*period} 0 {t0+14*period+edge} {vdd} {t0+14*period+11n} {vdd} {t0+14*period+11n+edge} 0
+ {t0+15*period} 0 {t0+15*period+edge} {vdd} {t0+15*period+11n} {vdd} {t0+15*period+11n+edge} 0
+ {t0+16*period} 0 {t0+16*period+edge} {vdd} {t0+16*period+11n} {vdd} {t0+16*period+11n+edge} 0
+ {t0+17*period} 0 {t0+17*period+edge} {vdd} {t0+17*period+11n} {vdd} {t0+17*period+11n+edge} 0
+ {t0+18*period} 0 {t0+18*period+edge} {vdd} {t0+18*period+11n} {vdd} {t0+18*period+11n+edge} 0
+ {t0+19*period} 0 {t0+19*period+edge} {vdd} {t0+19*period+11n} {vdd} {t0+19*period+11n+edge} 0
+ {t0+20*period} 0 {t0+20*period+edge} {vdd} {t0+20*period+11n} {vdd} {t0+20*period+11n+edge} 0
+ {t0+21*period} 0 {t0+21*period+edge} {vdd} {t0+21*period+11n} {vdd} {t0+21*period+11n+edge} 0
+ {t0+22*period} 0 {t0+22*period+edge} {vdd} {t0+22*period+11n} {vdd} {t0+22*period+11n+edge} 0
+ {t0+23*period} 0 {t0+23*period+edge} {vdd} {t0+23*period+11n} {vdd} {t0+23*period+11n+edge} 0
+ {t0+24*period} 0 {t0+24*period+edge} {vdd} {t0+24*period+11n} {vdd} {t0+24*period+11n+edge} 0
+ {t0+25*period} 0 {t0+25*period+edge} {vdd} {t0+25*period+11n} {vdd} {t0+25*period+11n+edge} 0
+ {t0+26*period} 0 {t0+26*period+edge} {vdd} {t0+26*period+11n} {vdd} {t0+26*period+11n+edge} 0
+ {t0+27*period} 0 {t0+27*period+edge} {vdd} {t0+27*period+11n} {vdd} {t0+27*period+11n+edge} 0
+ {t0+28*period} 0 {t0+28*period+edge} {vdd} {t0+28*period+11n} {vdd} {t0+28*period+11n+edge} 0
+ {t0+29*period} 0 {t0+29*period+edge} {vdd} {t0+29*period+11n} {vdd} {t0+29*period+11n+edge} 0
+ {t0+30*period} 0 {t0+30*period+edge} {vdd} {t0+30*period+11n} {vdd} {t0+30*period+11n+edge} 0
+ {t0+31*period} 0 {t0+31*period+edge} {vdd} {t0+31*period+11n} {vdd} {t0+31*period+11n+edge} 0
+ {t0+32*period} 0 {t0+32*period+edge} {vdd} {t0+32*period+11n} {vdd} {t0+32*period+11n+edge} 0
+ {t0+33*period} 0 {t0+33*period+edge} {vdd} {t0+33*period+11n} {vdd} {t0+33*period+11n+edge} 0
+ {t0+34*period} 0 {t0+34*period+edge} {vdd} {t0+34*period+11n} {vdd} {t0+34*period+11n+edge} 0
+ {t0+35*period} 0 {t0+35*period+edge} {vdd} {t0+35*period+11n} {vdd} {t0+35*period+11n+edge} 0
+ {t0+36*period} 0 {t0+36*period+edge} {vdd} {t0+36*period+11n} {vdd} {t0+36*period+11n+edge} 0
+ {t0+37*period} 0 {t0+37*period+edge} {vdd} {t0+37*period+11n} {vdd} {t0+37*period+11n+edge} 0
+ {t0+38*period} 0 {t0+38*period+edge} {vdd} {t0+38*period+11n} {vdd} {t0+38*period+11n+edge} 0
+ {t0+39*period} 0 {t0+39*period+edge} {vdd} {t0+39*period+11n} {vdd} {t0+39*period+11n+edge} 0
+ {t0+40*period} 0 {t0+40*period+edge} {vdd} {t0+40*period+11n} {vdd} {t0+40*period+11n+edge} 0
+ {t0+41*period} 0 {t0+41*period+edge} {vdd} {t0+41*period+11n} {vdd} {t0+41*period+11n+edge} 0
+ {t0+42*period} 0 {t0+42*period+edge} {vdd} {t0+42*period+11n} {vdd} {t0+42*period+11n+edge} 0
+ {t0+43*period} 0 {t0+43*period+edge} {vdd} {t0+43*period+11n} {vdd} {t0+43*period+11n+edge} 0
+ {t0+44*period} 0 {t0+44*period+edge} {vdd} {t0+44*period+11n} {vdd} {t0+44*period+11n+edge} 0
+ {t0+45*period} 0 {t0+45*period+edge} {vdd} {t0+45*period+11n} {vdd} {t0+45*period+11n+edge} 0
+ {t0+46*period} 0 {t0+46*period+edge} {vdd} {t0+46*period+11n} {vdd} {t0+46*period+11n+edge} 0
+ {t0+47*period} 0 {t0+47*period+edge} {vdd} {t0+47*period+11n} {vdd} {t0+47*period+11n+edge} 0
+ {t0+48*period} 0 {t0+48*period+edge} {vdd} {t0+48*period+11n} {vdd} {t0+48*period+11n+edge} 0
+ {t0+49*period} 0 {t0+49*period+edge} {vdd} {t0+49*period+11n} {vdd} {t0+49*period+11n+edge} 0
+ {t0+50*period} 0 {t0+50*period+edge} {vdd} {t0+50*period+11n} {vdd} {t0+50*period+11n+edge} 0
+ {t0+51*period} 0 {t0+51*period+edge} {vdd} {t0+51*period+11n} {vdd} {t0+51*period+11n+edge} 0
+ {t0+52*period} 0 {t0+52*period+edge} {vdd} {t0+52*period+11n} {vdd} {t0+52*period+11n+edge} 0
+ {t0+53*period} 0 {t0+53*period+edge} {vdd} {t0+53*period+11n} {vdd} {t0+53*period+11n+edge} 0
+ {t0+54*period} 0 {t0+54*period+edge} {vdd} {t0+54*period+11n} {vdd} {t0+54*period+11n+edge} 0
+ {t0+55*period} 0 {t0+55*period+edge} {vdd} {t0+55*period+11n} {vdd} {t0+55*period+11n+edge} 0
+ {t0+56*period} 0 {t0+56*period+edge} {vdd} {t0+56*period+11n} {vdd} {t0+56*period+11n+edge} 0
+ {t0+57*period} 0 {t0+57*period+edge} {vdd} {t0+57*period+11n} {vdd} {t0+57*period+11n+edge} 0
+ {t0+58*period} 0 {t0+58*period+edge} {vdd} {t0+58*period+11n} {vdd} {t0+58*period+11n+edge} 0
+ {t0+59*period} 0 {t0+59*period+edge} {vdd} {t0+59*period+11n} {vdd} {t0+59*period+11n+edge} 0
+ {t0+60*period} 0 {t0+60*period+edge} {vdd} {t0+60*period+11n} {vdd} {t0+60*period+11n+edge} 0
+ {t0+61*period} 0 {t0+61*period+edge} {vdd} {t0+61*period+11n} {vdd} {t0+61*period+11n+edge} 0
+ {t0+62*period} 0 {t0+62*period+edge} {vdd} {t0+62*period+11n} {vdd} {t0+62*period+11n+edge} 0
+ {t0+63*period} 0 {t0+63*period+edge} {vdd} {t0+63*period+11n} {vdd} {t0+63*period+11n+edge} 0
+ {t0+64*period} 0 {t0+64*period+edge} {vdd} {t0+64*period+11n} {vdd} {t0+64*period+11n+edge} 0
+ {t0+65*period} 0 {t0+65*period+edge} {vdd} {t0+65*period+11n} {vdd} {t0+65*period+11n+edge} 0
+ {t0+66*period} 0 {t0+66*period+edge} {vdd} {t0+66*period+11n} {vdd} {t0+66*period+11n+edge} 0
+ {t0+67*period} 0 {t0+67*period+edge} {vdd} {t0+67*period+11n} {vdd} {t0+67*period+11n+edge} 0
+ {t0+68*period} 0 {t0+68*period+edge} {vdd} {t0+68*period+11n} {vdd} {t0+68*period+11n+edge} 0
+ {t0+69*period} 0 {t0+69*period+edge} {vdd} {t0+69*period+11n} {vdd} {t0+69*period+11n+edge} 0
+ {t0+70*period} 0 {t0+70*period+edge} {vdd} {t0+70*period+11n} {vdd} {t0+70*period+11n+edge} 0
+ {t0+71*period} 0 {t0+71*period+edge} {vdd} {t0+71*period+11n} {vdd} {t0+71*period+11n+edge} 0
+ {t0+72*period} 0 {t0+72*period+edge} {vdd} {t0+72*period+11n} {vdd} {t0+72*period+11n+edge} 0
+ {t0+73*period} 0 {t0+73*period+edge} {vdd} {t0+73*period+11n} {vdd} {t0+73*period+11n+edge} 0
+ {t0+74*period} 0 {t0+74*period+edge} {vdd} {t0+74*period+11n} {vdd} {t0+74*period+11n+edge} 0
+ {t0+75*period} 0 {t0+75*period+edge} {vdd} {t0+75*period+11n} {vdd} {t0+75*period+11n+edge} 0
+ {t0+76*period} 0 {t0+76*period+edge} {vdd} {t0+76*period+11n} {vdd} {t0+76*period+11n+edge} 0
+ {t0+77*period} 0 {t0+77*period+edge} {vdd} {t0+77*period+11n} {vdd} {t0+77*period+11n+edge} 0
+ {t0+78*period} 0 {t0+78*period+edge} {vdd} {t0+78*period+11n} {vdd} {t0+78*period+11n+edge} 0
+ {t0+79*period} 0 {t0+79*period+edge} {vdd} {t0+79*period+11n} {vdd} {t0+79*period+11n+edge} 0
+ {t0+80*period} 0 {t0+80*period+edge} {vdd} {t0+80*period+11n} {vdd} {t0+80*period+11n+edge} 0
+ {t0+81*period} 0 {t0+81*period+edge} {vdd} {t0+81*period+11n} {vdd} {t0+81*period+11n+edge} 0
+ {t0+82*period} 0 {t0+82*period+edge} {vdd} {t0+82*period+11n} {vdd} {t0+82*period+11n+edge} 0
+ {t0+83*period} 0 {t0+83*period+edge} {vdd} {t0+83*period+11n} {vdd} {t0+83*period+11n+edge} 0
+ {t0+84*period} 0 {t0+84*period+edge} {vdd} {t0+84*period+11n} {vdd} {t0+84*period+11n+edge} 0
+ {t0+85*period} 0 {t0+85*period+edge} {vdd} {t0+85*period+11n} {vdd} {t0+85*period+11n+edge} 0
+ {t0+86*period} 0 {t0+86*period+edge} {vdd} {t0+86*period+11n} {vdd} {t0+86*period+11n+edge} 0
+ {t0+87*period} 0 {t0+87*period+edge} {vdd} {t0+87*period+11n} {vdd} {t0+87*period+11n+edge} 0
+ {t0+88*period} 0 {t0+88*period+edge} {vdd} {t0+88*period+11n} {vdd} {t0+88*period+11n+edge} 0
+ {t0+89*period} 0 {t0+89*period+edge} {vdd} {t0+89*period+11n} {vdd} {t0+89*period+11n+edge} 0
+ {t0+90*period} 0 {t0+90*period+edge} {vdd} {t0+90*period+11n} {vdd} {t0+90*period+11n+edge} 0
+ {t0+91*period} 0 {t0+91*period+edge} {vdd} {t0+91*period+11n} {vdd} {t0+91*period+11n+edge} 0
+ {t0+92*period} 0 {t0+92*period+edge} {vdd} {t0+92*period+11n} {vdd} {t0+92*period+11n+edge} 0
+ {t0+93*period} 0 {t0+93*period+edge} {vdd} {t0+93*period+11n} {vdd} {t0+93*period+11n+edge} 0
+ {t0+94*period} 0 {t0+94*period+edge} {vdd} {t0+94*period+11n} {vdd} {t0+94*period+11n+edge} 0
+ {t0+95*period} 0 {t0+95*period+edge} {vdd} {t0+95*period+11n} {vdd} {t0+95*period+11n+edge} 0
+ {t0+96*period} 0 {t0+96*period+edge} {vdd} {t0+96*period+11n} {vdd} {t0+96*period+11n+edge} 0
+ {t0+97*period} 0 {t0+97*period+edge} {vdd} {t0+97*period+11n} {vdd} {t0+97*period+11n+edge} 0
+ {t0+98*period} 0 {t0+98*period+edge} {vdd} {t0+98*period+11n} {vdd} {t0+98*period+11n+edge} 0
+ {t0+99*period} 0 {t0+99*period+edge} {vdd} {t0+99*period+11n} {vdd} {t0+99*period+11n+edge} 0
+ {t0+100*period} 0 {t0+100*period+edge} {vdd} {t0+100*period+11n} {vdd} {t0+100*period+11n+edge} 0
+ {t0+101*period} 0 {t0+101*period+edge} {vdd} {t0+101*period+11n} {vdd} {t0+101*period+11n+edge} 0
+ {t0+102*period} 0 {t0+102*period+edge} {vdd} {t0+102*period+11n} {vdd} {t0+102*period+11n+edge} 0
+ {t0+103*period} 0 {t0+103*period+edge} {vdd} {t0+103*period+11n} {vdd} {t0+103*period+11n+edge} 0
+ {t0+104*period} 0 {t0+104*period+edge} {vdd} {t0+104*period+11n} {vdd} {t0+104*period+11n+edge} 0
+ {t0+105*period} 0 {t0+105*period+edge} {vdd} {t0+105*period+11n} {vdd} {t0+105*period+11n+edge} 0
+ {t0+106*period} 0 {t0+106*period+edge} {vdd} {t0+106*period+11n} {vdd} {t0+106*period+11n+edge} 0
+ {t0+107*period} 0 {t0+107*period+edge} {vdd} {t0+107*period+11n} {vdd} {t0+107*period+11n+edge} 0
+ {t0+108*period} 0 {t0+108*period+edge} {vdd} {t0+108*period+11n} {vdd} {t0+108*period+11n+edge} 0
+ {t0+109*period} 0 {t0+109*period+edge} {vdd} {t0+109*period+11n} {vdd} {t0+109*period+11n+edge} 0
+ {t0+110*period} 0 {t0+110*period+edge} {vdd} {t0+110*period+11n} {vdd} {t0+110*period+11n+edge} 0
+ {t0+111*period} 0 {t0+111*period+edge} {vdd} {t0+111*period+11n} {vdd} {t0+111*period+11n+edge} 0
+ {t0+112*period} 0 {t0+112*period+edge} {vdd} {t0+112*period+11n} {vdd} {t0+112*period+11n+edge} 0
+ {t0+113*period} 0 {t0+113*period+edge} {vdd} {t0+113*period+11n} {vdd} {t0+113*period+11n+edge} 0
+ {t0+114*period} 0 {t0+114*period+edge} {vdd} {t0+114*period+11n} {vdd} {t0+114*period+11n+edge} 0
+ {t0+115*period} 0 {t0+115*period+edge} {vdd} {t0+115*period+11n} {vdd} {t0+115*period+11n+edge} 0
+ {t0+116*period} 0 {t0+116*period+edge} {vdd} {t0+116*period+11n} {vdd} {t0+116*period+11n+edge} 0
+ {t0+117*period} 0 {t0+117*period+edge} {vdd} {t0+117*period+11n} {vdd} {t0+117*period+11n+edge} 0
+ {t0+118*period} 0 {t0+118*period+edge} {vdd} {t0+118*period+11n} {vdd} {t0+118*period+11n+edge} 0
+ {t0+119*period} 0 {t0+119*period+edge} {vdd} {t0+119*period+11n} {vdd} {t0+119*period+11n+edge} 0
+ {t0+120*period} 0 {t0+120*period+edge} {vdd} {t0+120*period+11n} {vdd} {t0+120*period+11n+edge} 0
+ {t0+121*period} 0 {t0+121*period+edge} {vdd} {t0+121*period+11n} {vdd} {t0+121*period+11n+edge} 0
+ {t0+122*period} 0 {t0+122*period+edge} {vdd} {t0+122*period+11n} {vdd} {t0+122*period+11n+edge} 0
+ {t0+123*period} 0 {t0+123*period+edge} {vdd} {t0+123*period+11n} {vdd} {t0+123*period+11n+edge} 0
+ {t0+124*period} 0 {t0+124*period+edge} {vdd} {t0+124*period+11n} {vdd} {t0+124*period+11n+edge} 0
+ {t0+125*period} 0 {t0+125*period+edge} {vdd} {t0+125*period+11n} {vdd} {t0+125*period+11n+edge} 0
+ {t0+126*period} 0 {t0+126*period+edge} {vdd} {t0+126*period+11n} {vdd} {t0+126*period+11n+edge} 0
+ {t0+127*period} 0 {t0+127*period+edge} {vdd} {t0+127*period+11n} {vdd} {t0+127*period+11n+edge} 0
+ {t0+128*period} 0 {t0+128*period+edge} {vdd} {t0+128*period+11n} {vdd} {t0+128*period+11n+edge} 0
+ {t0+129*period} 0 {t0+129*period+edge} {vdd} {t0+129*period+11n} {vdd} {t0+129*period+11n+edge} 0
+ {t0+130*period} 0 {t0+130*period+edge} {vdd} {t0+130*period+11n} {vdd} {t0+130*period+11n+edge} 0
+ {t0+131*period} 0 {t0+131*period+edge} {vdd} {t0+131*period+11n} {vdd} {t0+131*period+11n+edge} 0
+ {t0+132*period} 0 {t0+132*period+edge} {vdd} {t0+132*period+11n} {vdd} {t0+132*period+11n+edge} 0
+ {t0+133*period} 0 {t0+133*period+edge} {vdd} {t0+133*period+11n} {vdd} {t0+133*period+11n+edge} 0
+ {t0+134*period} 0 {t0+134*period+edge} {vdd} {t0+134*period+11n} {vdd} {t0+134*period+11n+edge} 0
+ {t0+135*period} 0 {t0+135*period+edge} {vdd} {t0+135*period+11n} {vdd} {t0+135*period+11n+edge} 0
+ {t0+136*period} 0 {t0+136*period+edge} {vdd} {t0+136*period+11n} {vdd} {t0+136*period+11n+edge} 0
+ {t0+137*period} 0 {t0+137*period+edge} {vdd} {t0+137*period+11n} {vdd} {t0+137*period+11n+edge} 0)
vfb_src fb_src 0 pwl(0 0
+ {walk+t0} 0 {walk+t0+edge} {vdd} {walk+t0+high} {vdd} {walk+t0+high+edge} 0
+ {long+t0+1*period} 0 {long+t0+1*period+edge} {vdd} {long+t0+1*period+high} {vdd} {long+t0+1*period+high+edge} 0
+ {point1+t0+2*period} 0 {point1+t0+2*period+edge} {vdd} {point1+t0+2*period+high} {vdd} {point1+t0+2*period+high+edge} 0
+ {short+t0+3*period} 0 {short+t0+3*period+edge} {vdd} {short+t0+3*period+high} {vdd} {short+t0+3*period+high+edge} 0
+ {point1+t0+4*period} 0 {point1+t0+4*period+edge} {vdd} {point1+t0+4*period+high} {vdd} {point1+t0+4*period+high+edge} 0
+ {long+t0+5*period} 0 {long+t0+5*period+edge} {vdd} {long+t0+5*period+high} {vdd} {long+t0+5*period+high+edge} 0
+ {point2+t0+6*period} 0 {point2+t0+6*period+edge} {vdd} {point2+t0+6*period+high} {vdd} {point2+t0+6*period+high+edge} 0
+ {short+t0+7*period} 0 {short+t0+7*period+edge} {vdd} {short+t0+7*period+high} {vdd} {short+t0+7*period+high+edge} 0
+ {point2+t0+8*period} 0 {point2+t0+8*period+edge} {vdd} {point2+t0+8*period+high} {vdd} {point2+t0+8*period+high+edge} 0
+ {long+t0+9*period} 0 {long+t0+9*period+edge} {vdd} {long+t0+9*period+high} {vdd} {long+t0+9*period+high+edge} 0
+ {point3+t0+10*period} 0 {point3+t0+10*period+edge} {vdd} {point3+t0+10*period+high} {vdd} {point3+t0+10*period+high+edge} 0
+ {short+t0+11*period} 0 {short+t0+11*period+edge} {vdd} {short+t0+11*period+high} {vdd} {short+t0+11*period+high+edge} 0
+ {point3+t0+12*period} 0 {point3+t0+12*period+edge} {vdd} {point3+t0+12*period+high} {vdd} {point3+t0+12*period+high+edge} 0
+ {long+t0+13*period} 0 {long+t0+13*period+edge} {vdd} {long+t0+13*period+high} {vdd} {long+t0+13*period+high+edge} 0
+ {point4+t0+14*period} 0 {point4+t0+14*period+edge} {vdd} {point4+t0+14*period+high} {vdd} {point4+t0+14*period+high+edge} 0
+ {short+t0+15*period} 0 {short+t0+15*period+edge} {vdd} {short+t0+15*period+high} {vdd} {short+t0+15*period+high+edge} 0
+ {point4+t0+16*period} 0 {point4+t0+16*period+edge} {vdd} {point4+t0+16*period+high} {vdd} {point4+t0+16*period+high+edge} 0
+ {long+t0+17*period} 0 {long+t0+17*period+edge} {vdd} {long+t0+17*period+high} {vdd} {long+t0+17*period+high+edge} 0
+ {point5+t0+18*period} 0 {point5+t0+18*period+edge} {vdd} {point5+t0+18*period+high} {vdd} {point5+t0+18*period+high+edge} 0
+ {short+t0+19*period} 0 {short+t0+19*period+edge} {vdd} {short+t0+19*period+high} {vdd} {short+t0+19*period+high+edge} 0
+ {point5+t0+20*period} 0 {point5+t0+20*period+edge} {vdd} {point5+t0+20*period+high} {vdd} {point5+t0+20*period+high+edge} 0
+ {long+t0+21*period} 0 {long+t0+21*period+edge} {vdd} {long+t0+21*period+high} {vdd} {long+t0+21*period+high+edge} 0
+ {point6+t0+22*period} 0 {point6+t0+22*period+edge} {vdd} {point6+t0+22*period+high} {vdd} {point6+t0+22*period+high+edge} 0
+ {short+t0+23*period} 0 {short+t0+23*period+edge} {vdd} {short+t0+23*period+high} {vdd} {short+t0+23*period+high+edge} 0
+ {point6+t0+24*period} 0 {point6+t0+24*period+edge} {vdd} {point6+t0+24*period+high} {vdd} {point6+t0+24*period+high+edge} 0
+ {long+t0+25*period} 0 {long+t0+25*period+edge} {vdd} {long+t0+25*period+high} {vdd} {long+t0+25*period+high+edge} 0
+ {point7+t0+26*period} 0 {point7+t0+26*period+edge} {vdd} {point7+t0+26*period+high} {vdd} {point7+t0+26*period+high+edge} 0
+ {short+t0+27*period} 0 {short+t0+27*period+edge} {vdd} {short+t0+27*period+high} {vdd} {short+t0+27*period+high+edge} 0
+ {point7+t0+28*period} 0 {point7+t0+28*period+edge} {vdd} {point7+t0+28*period+high} {vdd} {point7+t0+28*period+high+edge} 0
+ {long+t0+29*period} 0 {long+t0+29*period+edge} {vdd} {long+t0+29*period+high} {vdd} {long+t0+29*period+high+edge} 0
+ {point8+t0+30*period} 0 {point8+t0+30*period+edge} {vdd} {point8+t0+30*period+high} {vdd} {point8+t0+30*period+high+edge} 0
+ {short+t0+31*period} 0 {short+t0+31*period+edge} {vdd} {short+t0+31*period+high} {vdd} {short+t0+31*period+high+edge} 0
+ {point8+t0+32*period} 0 {point8+t0+32*period+edge} {vdd} {point8+t0+32*period+high} {vdd} {point8+t0+32*period+high+edge} 0
+ {long+t0+33*period} 0 {long+t0+33*period+edge} {vdd} {long+t0+33*period+high} {vdd} {long+t0+33*period+high+edge} 0
+ {point9+t0+34*period} 0 {point9+t0+34*period+edge} {vdd} {point9+t0+34*period+high} {vdd} {point9+t0+34*period+high+edge} 0
+ {short+t0+35*period} 0 {short+t0+35*period+edge} {vdd} {short+t0+35*period+high} {vdd} {short+t0+35*period+high+edge} 0
+ {point9+t0+36*period} 0 {point9+t0+36*period+edge} {vdd} {point9+t0+36*period+high} {vdd} {point9+t0+36*period+high+edge} 0
+ {long+t0+37*period} 0 {long+t0+37*period+edge} {vdd} {long+t0+37*period+high} {vdd} {long+t0+37*period+high+edge} 0
+ {point10+t0+38*period} 0 {point10+t0+38*period+edge} {vdd} {point10+t0+38*period+high} {vdd} {point10+t0+38*period+high+edge} 0
+ {short+t0+39*period} 0 {short+t0+39*period+edge} {vdd} {short+t0+39*period+high} {vdd} {short+t0+39*period+high+edge} 0
+ {point10+t0+40*period} 0 {point10+t0+40*period+edge} {vdd} {point10+t0+40*period+high} {vdd} {point10+t0+40*period+high+edge} 0
+ {long+t0+41*period} 0 {long+t0+41*period+edge} {vdd} {long+t0+41*period+high} {vdd} {long+t0+41*period+high+edge} 0
+ {point11+t0+42*period} 0 {point11+t0+42*period+edge} {vdd} {point11+t0+42*period+high} {vdd} {point11+t0+42*period+high+edge} 0
+ {short+t0+43*period} 0 {short+t0+43*period+edge} {vdd} {short+t0+43*period+high} {vdd} {short+t0+43*period+high+edge} 0
+ {point11+t0+44*period} 0 {point11+t0+44*period+edge} {vdd} {point11+t0+44*period+high} {vdd} {point11+t0+44*period+high+edge} 0
+ {long+t0+45*period} 0 {long+t0+45*period+edge} {vdd} {long+t0+45*period+high} {vdd} {long+t0+45*period+high+edge} 0
+ {point12+t0+46*period} 0 {point12+t0+46*period+edge} {vdd} {point12+t0+46*period+high} {vdd} {point12+t0+46*period+high+edge} 0
+ {short+t0+47*period} 0 {short+t0+47*period+edge} {vdd} {short+t0+47*period+high} {vdd} {short+t0+47*period+high+edge} 0
+ {point12+t0+48*period} 0 {point12+t0+48*period+edge} {vdd} {point12+t0+48*period+high} {vdd} {point12+t0+48*period+high+edge} 0
+ {long+t0+49*period} 0 {long+t0+49*period+edge} {vdd} {long+t0+49*period+high} {vdd} {long+t0+49*period+high+edge} 0
+ {point13+t0+50*period} 0 {point13+t0+50*period+edge} {vdd} {point13+t0+50*period+high} {vdd} {point13+t0+50*period+high+edge} 0
+ {short+t0+51*period} 0 {short+t0+51*period+edge} {vdd} {short+t0+51*period+high} {vdd} {short+t0+51*period+high+edge} 0
+ {point13+t0+52*period} 0 {point13+t0+52*period+edge} {vdd} {point13+t0+52*period+high} {vdd} {point13+t0+52*period+high+edge} 0
+ {long+t0+53*period} 0 {long+t0+53*period+edge} {vdd} {long+t0+53*period+high} {vdd} {long+t0+53*period+high+edge} 0
+ {point14+t0+54*period} 0 {point14+t0+54*period+edge} {vdd} {point14+t0+54*period+high} {vdd} {point14+t0+54*period+high+edge} 0
+ {short+t0+55*period} 0 {short+t0+55*period+edge} {vdd} {short+t0+55*period+high} {vdd} {short+t0+55*period+high+edge} 0
+ {point14+t0+56*period} 0 {point14+t0+56*period+edge} {vdd} {point14+t0+56*period+high} {vdd} {point14+t0+56*period+high+edge} 0
+ {long+t0+57*period} 0 {long+t0+57*period+edge} {vdd} {long+t0+57*period+high} {vdd} {long+t0+57*period+high+edge} 0
+ {point15+t0+58*period} 0 {point15+t0+58*period+edge} {vdd} {point15+t0+58*period+high} {vdd} {point15+t0+58*period+high+edge} 0
+ {short+t0+59*period} 0 {short+t0+59*period+edge} {vdd} {short+t0+59*period+high} {vdd} {short+t0+59*period+high+edge} 0
+ {point15+t0+60*period} 0 {point15+t0+60*period+edge} {vdd} {point15+t0+60*period+high} {vdd} {point15+t0+60*period+high+edge} 0
+ {long+t0+61*period} 0 {long+t0+61*period+edge} {vdd} {long+t0+61*period+high} {vdd} {long+t0+61*period+high+edge} 0
+ {point16+t0+62*period} 0 {point16+t0+62*period+edge} {vdd} {point16+t0+62*period+high} {vdd} {point16+t0+62*period+high+edge} 0
+ {short+t0+63*period} 0 {short+t0+63*period+edge} {vdd} {short+t0+63*period+high} {vdd} {short+t0+63*period+high+edge} 0
+ {point16+t0+64*period} 0 {point16+t0+64*period+edge} {vdd} {point16+t0+64*period+high} {vdd} {point16+t0+64*period+high+edge} 0
+ {long+t0+65*period} 0 {long+t0+65*period+edge} {vdd} {long+t0+65*period+high} {vdd} {long+t0+65*period+high+edge} 0
+ {point17+t0+66*period} 0 {point17+t0+66*period+edge} {vdd} {point17+t0+66*period+high} {vdd} {point17+t0+66*period+high+edge} 0
+ {short+t0+67*period} 0 {short+t0+67*period+edge} {vdd} {short+t0+67*period+high} {vdd} {short+t0+67*period+high+edge} 0
+ {point17+t0+68*period} 0 {point17+t0+68*period+edge} {vdd} {point17+t0+68*period+high} {vdd} {point17+t0+68*period+high+edge} 0
+ {long+t0+69*period} 0 {long+t0+69*period+edge} {vdd} {long+t0+69*period+high} {vdd} {long+t0+69*period+high+edge} 0
+ {point18+t0+70*period} 0 {point18+t0+70*period+edge} {vdd} {point18+t0+70*period+high} {vdd} {point18+t0+70*period+high+edge} 0
+ {short+t0+71*period} 0 {short+t0+71*period+edge} {vdd} {short+t0+71*period+high} {vdd} {short+t0+71*period+high+edge} 0
+ {point18+t0+72*period} 0 {point18+t0+72*period+edge} {vdd} {point18+t0+72*period+high} {vdd} {point18+t0+72*period+high+edge} 0
+ {long+t0+73*period} 0 {long+t0+73*period+edge} {vdd} {long+t0+73*period+high} {vdd} {long+t0+73*period+high+edge} 0
+ {point19+t0+74*period} 0 {point19+t0+74*period+edge} {vdd} {point19+t0+74*period+high} {vdd} {point19+t0+74*period+high+edge} 0
+ {short+t0+75*period} 0 {short+t0+75*period+edge} {vdd} {short+t0+75*period+high} {vdd} {short+t0+75*period+high+edge} 0
+ {point19+t0+76*period} 0 {point19+t0+76*period+edge} {vdd} {point19+t0+76*period+high} {vdd} {point19+t0+76*period+high+edge} 0
+ {long+t0+77*period} 0 {long+t0+77*period+edge} {vdd} {long+t0+77*period+high} {vdd} {long+t0+77*period+high+edge} 0
+ {point20+t0+78*period} 0 {point20+t0+78*period+edge} {vdd} {point20+t0+78*period+high} {vdd} {point20+t0+78*period+high+edge} 0
+ {short+t0+79*period} 0 {short+t0+79*period+edge} {vdd} {short+t0+79*period+high} {vdd} {short+t0+79*period+high+edge} 0
+ {point20+t0+80*period} 0 {point20+t0+80*period+edge} {vdd} {point20+t0+80*period+high} {vdd} {point20+t0+80*period+high+edge} 0
+ {long+t0+81*period} 0 {long+t0+81*period+edge} {vdd} {long+t0+81*period+high} {vdd} {long+t0+81*period+high+edge} 0
+ {point21+t0+82*period} 0 {point21+t0+82*period+edge} {vdd} {point21+t0+82*period+high} {vdd} {point21+t0+82*period+high+edge} 0
+ {short+t0+83*period} 0 {short+t0+83*period+edge} {vdd} {short+t0+83*period+high} {vdd} {short+t0+83*period+high+edge} 0
+ {point21+t0+84*period} 0 {point21+t0+84*period+edge} {vdd} {point21+t0+84*period+high} {vdd} {point21+t0+84*period+high+edge} 0
+ {long+t0+85*period} 0 {long+t0+85*period+edge} {vdd} {long+t0+85*period+high} {vdd} {long+t0+85*period+high+edge} 0
+ {point22+t0+86*period} 0 {point22+t0+86*period+edge} {vdd} {point22+t0+86*period+high} {vdd} {point22+t0+86*period+high+edge} 0
+ {short+t0+87*period} 0 {short+t0+87*period+edge} {vdd} {short+t0+87*period+high} {vdd} {short+t0+87*period+high+edge} 0
+ {point22+t0+88*period} 0 {point22+t0+88*period+edge} {vdd} {point22+t0+88*period+high} {vdd} {point22+t0+88*period+high+edge} 0
+ {long+t0+89*period} 0 {long+t0+89*period+edge} {vdd} {long+t0+89*period+high} {vdd} {long+t0+89*period+high+edge} 0
+ {point23+t0+90*period} 0 {point23+t0+90*period+edge} {vdd} {point23+t0+90*period+high} {vdd} {point23+t0+90*period+high+edge} 0
+ {short+t0+91*period} 0 {short+t0+91*period+edge} {vdd} {short+t0+91*period+high} {vdd} {short+t0+91*period+high+edge} 0
+ {point23+t0+92*period} 0 {point23+t0+92*period+edge} {vdd} {point23+t0+92*period+high} {vdd} {point23+t0+92*period+high+edge} 0
+ {long+t0+93*period} 0 {long+t0+93*period+edge} {vdd} {long+t0+93*period+high} {vdd} {long+t0+93*period+high+edge} 0
+ {point24+t0+94*period} 0 {point24+t0+94*period+edge} {vdd} {point24+t0+94*period+high} {vdd} {point24+t0+94*period+high+edge} 0
+ {short+t0+95*period} 0 {short+t0+95*period+edge} {vdd} {short+t0+95*period+high} {vdd} {short+t0+95*period+high+edge} 0
+ {point24+t0+96*period} 0 {point24+t0+96*period+edge} {vdd} {point24+t0+96*period+high} {vdd} {point24+t0+96*period+high+edge} 0
+ {long+t0+97*period} 0 {long+t0+97*period+edge} {vdd} {long+t0+97*period+high} {vdd} {long+t0+97*period+high+edge} 0
+ {point25+t0+98*period} 0 {point25+t0+98*period+edge} {vdd} {point25+t0+98*period+high} {vdd} {point25+t0+98*period+high+edge} 0
+ {short+t0+99*period} 0 {short+t0+99*period+edge} {vdd} {short+t0+99*period+high} {vdd} {short+t0+99*period+high+edge} 0
+ {point25+t0+100*period} 0 {point25+t0+100*period+edge} {vdd} {point25+t0+100*period+high} {vdd} {point25+t0+100*period+high+edge} 0
+ {long+t0+101*period} 0 {long+t0+101*period+edge} {vdd} {long+t0+101*period+high} {vdd} {long+t0+101*period+high+edge} 0
+ {point26+t0+102*period} 0 {point26+t0+102*period+edge} {vdd} {point26+t0+102*period+high} {vdd} {point26+t0+102*period+high+edge} 0
+ {short+t0+103*period} 0 {short+t0+103*period+edge} {vdd} {short+t0+103*period+high} {vdd} {short+t0+103*period+high+edge} 0
+ {point26+t0+104*period} 0 {point26+t0+104*period+edge} {vdd} {point26+t0+104*period+high} {vdd} {point26+t0+104*period+high+edge} 0
+ {long+t0+105*period} 0 {long+t0+105*period+edge} {vdd} {long+t0+105*period+high} {vdd} {long+t0+105*period+high+edge} 0
+ {point27+t0+106*period} 0 {point27+t0+106*period+edge} {vdd} {point27+t0+106*period+high} {vdd} {point27+t0+106*period+high+edge} 0
+ {short+t0+107*period} 0 {short+t0+107*period+edge} {vdd} {short+t0+107*period+high} {vdd} {short+t0+107*period+high+edge} 0
+ {point27+t0+108*period} 0 {point27+t0+108*period+edge} {vdd} {point27+t0+108*period+high} {vdd} {point27+t0+108*period+high+edge} 0
+ {long+t0+109*period} 0 {long+t0+109*period+edge} {vdd} {long+t0+109*period+high} {vdd} {long+t0+109*period+high+edge} 0
+ {point28+t0+110*period} 0 {point28+t0+110*period+edge} {vdd} {point28+t0+110*period+high} {vdd} {point28+t0+110*period+high+edge} 0
+ {short+t0+111*period} 0 {short+t0+111*period+edge} {vdd} {short+t0+111*period+high} {vdd} {short+t0+111*period+high+edge} 0
+ {point28+t0+112*period} 0 {point28+t0+112*period+edge} {vdd} {point28+t0+112*period+high} {vdd} {point28+t0+112*period+high+edge} 0
+ {long+t0+113*period} 0 {long+t0+113*period+edge} {vdd} {long+t0+113*period+high} {vdd} {long+t0+113*period+high+edge} 0
+ {point29+t0+114*period} 0 {point29+t0+114*period+edge} {vdd} {point29+t0+114*period+high} {vdd} {point29+t0+114*period+high+edge} 0
+ {short+t0+115*period} 0 {short+t0+115*period+edge} {vdd} {short+t0+115*period+high} {vdd} {short+t0+115*period+high+edge} 0
+ {point29+t0+116*period} 0 {point29+t0+116*period+edge} {vdd} {point29+t0+116*period+high} {vdd} {point29+t0+116*period+high+edge} 0
+ {long+t0+117*period} 0 {long+t0+117*period+edge} {vdd} {long+t0+117*period+high} {vdd} {long+t0+117*period+high+edge} 0
+ {point30+t0+118*period} 0 {point30+t0+118*period+edge} {vdd} {point30+t0+118*period+high} {vdd} {point30+t0+118*period+high+edge} 0
+ {short+t0+119*period} 0 {short+t0+119*period+edge} {vdd} {short+t0+119*period+high} {vdd} {short+t0+119*period+high+edge} 0
+ {point30+t0+120*period} 0 {point30+t0+120*period+edge} {vdd} {point30+t0+120*period+high} {vdd} {point30+t0+120*period+high+edge} 0
+ {long+t0+121*period} 0 {long+t0+121*period+edge} {vdd} {long+t0+121*period+high} {vdd} {long+t0+121*period+high+edge} 0
+ {point31+t0+122*period} 0 {point31+t0+122*period+edge} {vdd} {point31+t0+122*period+high} {vdd} {point31+t0+122*period+high+edge} 0
+ {short+t0+123*period} 0 {short+t0+123*period+edge} {vdd} {short+t0+123*period+high} {vdd} {short+t0+123*period+high+edge} 0
+ {point31+t0+124*period} 0 {point31+t0+124*period+edge} {vdd} {point31+t0+124*period+high} {vdd} {point31+t0+124*period+high+edge} 0
+ {long+t0+125*period} 0 {long+t0+125*period+edge} {vdd} {long+t0+125*period+high} {vdd} {long+t0+125*period+high+edge} 0
+ {point32+t0+126*period} 0 {point32+t0+126*period+edge} {vdd} {point32+t0+126*period+high} {vdd} {point32+t0+126*period+high+edge} 0
+ {short+t0+127*period} 0 {short+t0+127*period+edge} {vdd} {short+t0+127*period+high} {vdd} {short+t0+127*period+high+edge} 0
+ {point32+t0+128*period} 0 {point32+t0+128*period+edge} {vdd} {point32+t0+128*period+high} {vdd} {point32+t0+128*period+high+edge} 0
+ {long+t0+129*period} 0 {long+t0+129*period+edge} {vdd} {long+t0+129*period+high} {vdd} {long+t0+129*period+high+edge} 0
+ {point33+t0+130*period} 0 {point33+t0+130*period+edge} {vdd} {point33+t0+130*period+high} {vdd} {point33+t0+130*period+high+edge} 0
+ {short+t0+131*period} 0 {short+t0+131*period+edge} {vdd} {short+t0+131*period+high} {vdd} {short+t0+131*period+high+edge} 0
+ {point33+t0+132*period} 0 {point33+t0+132*period+edge} {vdd} {point33+t0+132*period+high} {vdd} {point33+t0+132*period+high+edge} 0
+ {long+t0+133*period} 0 {long+t0+133*period+edge} {vdd} {long+t0+133*period+high} {vdd} {long+t0+133*period+high+edge} 0
+ {point34+t0+134*period} 0 {point34+t0+134*period+edge} {vdd} {point34+t0+134*period+high} {vdd} {point34+t0+134*period+high+edge} 0
+ {short+t0+135*period} 0 {short+t0+135*period+edge} {vdd} {short+t0+135*period+high} {vdd} {short+t0+135*period+high+edge} 0
+ {point34+t0+136*period} 0 {point34+t0+136*period+edge} {vdd} {point34+t0+136*period+high} {vdd} {point34+t0+136*period+high+edge} 0
+ {register+t0+137*period} 0 {register+t0+137*period+edge} {vdd} {register+t0+137*period+high} {vdd} {register+t0+137*period+high+edge} 0)
vrange_src range_src 0 0
vrst_src rst_src 0 pwl(0 0 4n 0 4.05n {vdd})

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8

* WORKING VECTORS
* Vectors made in a transient's plot are lost at the next run, so those that must last are
* made in the constants plot first.
setplot const
let lsb = 0
let insertion = 0
let first = 0
let middle = 0
let step = 0
let point = 0
let j = 0

* IDLE WALK
save v(ref_src) v(fb_src) v(xdut.sclk16) v(xdut.d1) v(xdut.d32)
tran 10p 21n 0 1n
meas tran t_start when v(ref_src)=$&half rise=1
meas tran t_first when v(xdut.d1)=$&half rise=1
meas tran t_last when v(xdut.d32)=$&half fall=1
meas tran t_stop when v(fb_src)=$&half rise=1
meas tran t_sample when v(xdut.sclk16)=$&half rise=1
let lsb = (t_last - t_first)/31
let insertion = t_sample - t_stop
let first = t_first - t_start

* POINTS
let middle = first + 15.5*lsb - insertion
let step = 0.24*lsb
let j = 1
while j le points
  let point = middle + (j - (points + 1)/2)*step
  alterparam point$&j = $&point
  let j = j + 1
end
let point = first + 33*lsb - insertion
alterparam long = $&point
let walk_lsb_ps = lsb*1e12
let insertion_ps = insertion*1e12
let step_ps = step*1e12
print walk_lsb_ps insertion_ps step_ps
reset

* CONVERSIONS
save v(ref_src) v(fb_src) v(xdut.stop) v(xdut.d1) v(xdut.d32) v(code0) v(code1) v(code2) v(code3) v(code4) v(over)
tran 10p $&t_end 0 2n
wrdata sweep.txt v(ref_src) v(fb_src) v(xdut.stop) v(xdut.d1) v(xdut.d32) v(code0) v(code1) v(code2) v(code3) v(code4) v(over)
.endc

.end
