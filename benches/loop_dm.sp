* loop_dm: closed-loop bandwidth and differential phase margin, .ac held in phase 1
.include fixture.inc
.include hold.inc
.include dcpath.inc
iinj_p 0 outp dc 0 ac 0
iinj_n 0 outn dc 0 ac 0
.control
op
.include oppoint.inc
* Run 1, differential input: A = vod / ve, ve = v(sp) - v(sn), loaded as in the circuit
ac dec 40 100 100meg
let g_cl = (v(outp) - v(outn)) / (v(inp) - v(inn))
let ve1 = v(xdut.sp) - v(xdut.sn)
let a_fwd = (v(outp) - v(outn)) / ve1
* bw_khz: |vod/vid| 3 dB below its 1 kHz value
* Held-phase .ac reads about 2% low, 1/(2 pi GBW Rb Cfb), a loss that chopping does not have.
let g_cl_db = db(g_cl)
meas ac g1k find g_cl_db at=1k
let g3 = g1k - 3
meas ac bw when g_cl_db=g3 fall=1
let bw_khz = bw / 1e3
print bw_khz
* Closed-loop response for the datasheet's plot (tools/ds_plots.py)
let gcl_db = db(g_cl)
let gcl_deg = 180 / pi * cph(g_cl)
set wr_singlescale
set wr_vecnames
wrdata loop_dm.dat gcl_db gcl_deg
* Run 2, differential current into the outputs, inputs off: beta = -ve / vod
* The feedback network alone, the OTA inputs drawing no current
alter vtsp acmag = 0
alter vtsn acmag = 0
alter iinj_p acmag = 1u
alter iinj_n acmag = 1u
alter iinj_n acphase = 180
ac dec 40 100 100meg
let beta = -(v(xdut.sp) - v(xdut.sn)) / (v(outp) - v(outn))
* T = A beta
let t_loop = ac1.a_fwd * beta
let t_db = db(t_loop)
let t_ph = 180 / pi * cph(t_loop)
meas ac f_cross when t_db=0 fall=1
meas ac ph_cross find t_ph at=f_cross
* cph unwraps from the sweep's first point and can end a turn away: wrap into (-180, 180]
let pm_turns = 180 + ph_cross
let pm_deg = pm_turns - 360 * floor((pm_turns + 180) / 360)
let f_cross_khz = f_cross / 1e3
print pm_deg f_cross_khz
.endc
.end
