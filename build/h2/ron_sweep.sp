tgate ron sweep
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ss
.param wn=4 wp=8 lp=0.35 vdd=1.62
.temp -40
.subckt tg a b en enb vdd vss
xn a en b vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W={wn} nf=2 ad={wn*0.145} as={wn*0.29} pd={wn+2*0.29} ps={2*(wn/2+0.29)*2}
xp a enb b vdd sky130_fd_pr__pfet_01v8_lvt L={lp} W={wp} nf=2 ad={wp*0.145} as={wp*0.29} pd={wp+2*0.29} ps={2*(wp/2+0.29)*2}
.ends
vdd vdd 0 {vdd}
va a 0 0.8
vb b 0 0.8
x1 a b vdd 0 vdd 0 tg
.control
set num_threads=1
foreach wn 12 16 20 24 32
foreach wp 24 32 40 48
 alterparam wn=$wn
 alterparam wp=$wp
 reset
 let worst=0
 let vw=0
 let k=0
 while k < 21
  let v=0.3+0.05*k
  alter va dc=v+0.005
  alter vb dc=v-0.005
  op
  let r=0.01/abs(i(va))
  if r > worst
   let worst=r
   let vw=v
  end
  let k=k+1
 end
 echo wn=$wn wp=$wp ronmax=$&worst at $&vw
end
end
.endc
.end
