* mapquad passives: coupled-inductor models of the baluns, the tank, the buffer load and the output match
* each winding is an inductance with the series resistance that gives q = 12 at its centre frequency

* inductance scale for the crossings; q stays 12
.param lscale=1

.subckt mq_winding a b l=100p fc=60.4g
lw a m {l*lscale}
rw m b {6.283185307*fc*l*lscale/12}
.ends

* inductances and couplings of the drawn-outside networks
* input balun
.param lp15=560p ls15=350p k15=0.79 kh15=0.6
* interstage balun, loosely coupled for double tuning
.param lp30=530p ls30=315p k30=0.37 kh30=0.6
* tank, buffer load, output match
.param ltank=116p lload=180p lmatch=200p

* centre-tapped balun: primary p1-p2, secondary s1-ct-s2
* imb = 1 puts 0.5 dB and 5 degrees of imbalance between the halves, in one fixed sense:
* half a coupled a little tighter (dk), half b with a little series inductance (dl);
* dk and dl of each balun give exactly that at its centre frequency with 100 ohm on each half
.subckt mq_balun p1 p2 s1 ct s2 lp=300p ls=300p k=0.7 kh=0.5 fc=30.2g imb=0 dk=0.03 dl=0.06
lp p1 mp {lp*lscale}
rp mp p2 {6.283185307*fc*lp*lscale/12}
lsa s1 ma {ls*lscale}
rsa ma ct {6.283185307*fc*ls*lscale/12}
lsb ct mb {ls*lscale}
rsb mb xb {6.283185307*fc*ls*lscale/12}
lx xb s2 {(1e-13 + imb*dl*ls)*lscale}
ka lp lsa {k*(1 + imb*dk)}
kb lp lsb {k}
kh lsa lsb {kh}
.ends

.subckt mq_balun15 p1 p2 s1 ct s2 imb=0
xb p1 p2 s1 ct s2 mq_balun lp={lp15} ls={ls15} k={k15} kh={kh15} fc=15.1g imb={imb} dk=0.0441 dl=0.2256
.ends

.subckt mq_balun30 p1 p2 s1 ct s2 imb=0
xb p1 p2 s1 ct s2 mq_balun lp={lp30} ls={ls30} k={k30} kh={kh30} fc=30.2g imb={imb} dk=0.0353 dl=0.1219
.ends

.subckt mq_tank60 a b
xl a b mq_winding l={ltank} fc=60.4g
.ends

.subckt mq_load60 a b
xl a b mq_winding l={lload} fc=60.4g
.ends

.subckt mq_match60 a b
xl a b mq_winding l={lmatch} fc=60.4g
.ends
