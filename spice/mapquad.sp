* mapquad top cell: four leaf cells, the passive networks, feeds, dc blocks and decoupling
* wl_CELL scales the estimated wire loads of that cell's nets; set it to 0 once the cell is extracted

.subckt mapquad vcc gnd rfin lo_out mode en iref imb=0
+ wl_mq_bias=0 wl_mq_dbl1=0 wl_mq_dbl2=0 wl_mq_buf=0
xcore vcc vcc vcc vcc gnd rfin lo_out mode en iref mq_core imb={imb}
+ wl_mq_bias={wl_mq_bias} wl_mq_dbl1={wl_mq_dbl1} wl_mq_dbl2={wl_mq_dbl2} wl_mq_buf={wl_mq_buf}

* supply decoupling
xdec vcc gnd cap_cmim w=60e-6 l=60e-6 m=4
.ends

* the core with one supply pin per stage, so that stage benches can meter each feed
.subckt mq_core vbias vdbl1 vdbl2 vbuf gnd rfin lo_out mode en iref imb=0
+ wl_mq_bias=0 wl_mq_dbl1=0 wl_mq_dbl2=0 wl_mq_buf=0
xbias vbias gnd iref en vb1 vb2 vbb pd mq_bias
xin rfin s1 s2 vb1 gnd mq_input imb={imb}
xdbl1 s1 s2 c1 gnd mode pd mq_dbl1
xmid c1 s3 s4 vb2 vdbl1 gnd mq_interstage imb={imb}
xdbl2 s3 s4 c2 gnd mode mq_dbl2
xtank c2 vdbl2 gnd mq_tank
xbuf c2 vbb c3 gnd mode mq_buf
xout c3 lo_out vbuf gnd mq_output

* estimated wire loads
cw_vb1 vb1 gnd {wl_mq_bias*5f}
cw_vb2 vb2 gnd {wl_mq_bias*5f}
cw_vbb vbb gnd {wl_mq_bias*5f}
cw_iref iref gnd {wl_mq_bias*5f}
cw_mode mode gnd {wl_mq_dbl1*3f + wl_mq_dbl2*3f + wl_mq_buf*3f}
cw_en en gnd {wl_mq_bias*3f}
cw_pd pd gnd {wl_mq_bias*3f + wl_mq_dbl1*3f}
cw_s1 s1 gnd {wl_mq_dbl1*5f}
cw_s2 s2 gnd {wl_mq_dbl1*5f}
cw_c1 c1 gnd {wl_mq_dbl1*8f}
cw_s3 s3 gnd {wl_mq_dbl2*5f}
cw_s4 s4 gnd {wl_mq_dbl2*5f}
cw_c2 c2 gnd {wl_mq_dbl2*8f + wl_mq_buf*5f}
cw_c3 c3 gnd {wl_mq_buf*8f}
.ends

* tuning and damping of the networks, one line a network; inductances in the passives
* input balun, centred at 15.1 GHz
.param cpri15=135f csec15=22f rdamp15=6.6k
* interstage, double tuned
.param cpri30=21f csec30=26f rdamp30=545 rpri30=1k
* tank
.param ctank=10f rdamptank=600
* buffer load and output match
.param cload=18f cmatch=77f

* input network: dc block, balun tuned on both sides, base bias into the centre tap
* the 2 kohm bias feed is part of doubler one's self-bias: rectified base current lowers the tap under drive
.subckt mq_input rfin s1 s2 vb1 gnd imb=0 cpri={cpri15} csec={csec15} rdamp={rdamp15}
xdc rfin p1 cap_cmim w=30e-6 l=30e-6
xcp p1 gnd cap_cmim w={sqrt(cpri/1.5e-15)*1e-6} l={sqrt(cpri/1.5e-15)*1e-6}
xbal p1 gnd s1 ct s2 mq_balun15 imb={imb}
xcs s1 s2 cap_cmim w={sqrt(csec/1.5e-15)*1e-6} l={sqrt(csec/1.5e-15)*1e-6}
xrd s1 s2 gnd rppd w=1e-6 l={(rdamp-70)/258.4*1e-6}
xrb vb1 ct gnd rppd w=0.5e-6 l=3.6e-6
xcb ct gnd cap_cmim w=20e-6 l=20e-6
.ends

* interstage: 30 GHz balun from doubler one's collector, fed at its cold end
* feed 100 ohm with 0.2 pF: 20 ps, so the feed drop follows the drive and caps vce at turn-on
* both windings are tuned and damped and coupled loosely (k about 1/q), so the response is flat
* topped; every centre moves about 5 % with the cap and hbt corners, which a single tuned
* interstage turned into several db of tilt through doubler two
.subckt mq_interstage c1 s3 s4 vb2 vcc gnd imb=0 cpri={cpri30} csec={csec30} rdamp={rdamp30} rpri={rpri30}
xcp c1 cold cap_cmim w={sqrt(cpri/1.5e-15)*1e-6} l={sqrt(cpri/1.5e-15)*1e-6}
xbal c1 cold s3 ct s4 mq_balun30 imb={imb}
xrp c1 cold gnd rppd w=1e-6 l={(rpri-70)/258.4*1e-6}
xrf vcc cold gnd rppd w=2e-6 l=0.5e-6
xcf cold gnd cap_cmim w=11.5e-6 l=11.5e-6
xcs s3 s4 cap_cmim w={sqrt(csec/1.5e-15)*1e-6} l={sqrt(csec/1.5e-15)*1e-6}
xrd s3 s4 gnd rppd w=1e-6 l={(rdamp-70)/258.4*1e-6}
xrb vb2 ct gnd rppd w=0.5e-6 l=3.6e-6
xcb ct gnd cap_cmim w=20e-6 l=20e-6
.ends

* doubler two's 60 GHz shunt tank; feed 100 ohm with 0.15 pF
* the buffer input sets most of its q; the damping trades about 1 dB of gain for 1 dB of corner tilt
.subckt mq_tank c2 vcc gnd ctun={ctank} rdamp={rdamptank}
xl c2 cold mq_tank60
xct c2 gnd cap_cmim w={sqrt(ctun/1.5e-15)*1e-6} l={sqrt(ctun/1.5e-15)*1e-6}
xrd c2 cold gnd rppd w=1e-6 l={(rdamp-70)/258.4*1e-6}
xrf vcc cold gnd rppd w=2e-6 l=0.5e-6
xcf cold gnd cap_cmim w=10e-6 l=10e-6
.ends

* buffer load and series-c shunt-l match to 50 ohm; feed 20 ohm with 1.35 pF
.subckt mq_output c3 lo_out vcc gnd ctun={cload} cser={cmatch}
xl c3 cold mq_load60
xct c3 gnd cap_cmim w={sqrt(ctun/1.5e-15)*1e-6} l={sqrt(ctun/1.5e-15)*1e-6}
xrf vcc cold gnd rppd w=10e-6 l=0.5e-6
xcf cold gnd cap_cmim w=30e-6 l=30e-6
xcs c3 lo_out cap_cmim w={sqrt(cser/1.5e-15)*1e-6} l={sqrt(cser/1.5e-15)*1e-6}
xm lo_out gnd mq_match60
.ends
