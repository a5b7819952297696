* loop_dm: closed-loop bandwidth and differential loop phase margin of sprquad, .ac with the
* choppers and quads held in phase 1 (rows bw and pm_dm). The phase is tied (hold.inc, R8); the
* operating point comes through the DC-only path (dcpath.inc, R9) and is printed and checked
* (oppoint.inc). Loop gain without breaking the loop, from two runs:
*   run 1, the differential input (vtsp, vtsn): A = vod / ve, the forward gain from the summing
*          nodes' difference ve = v(sp) - v(sn) to the output, loaded as in the circuit;
*   run 2, a differential current into the outputs, inputs off: beta = -ve / vod, the feedback
*          network alone (the OTA inputs draw no current);
*   T = A beta; pm_deg = 180 + phase(T) where |T| = 1.
* bw_khz: where |vod/vid| of run 1 falls 3 dB below its value at 1 kHz (the DC path's 1 GH reads
* 8000x Cfb's impedance there). Held-phase .ac reads about 2% low, 1/(2 pi GBW Rb Cfb), a loss
* that chopping does not have (architecture, Loops).
* Cost at typ (whole sign-off run of the extracted core, 8 runs at once on 8 cores): two .ac
* sweeps of 241 points, 4 s.
.include fixture.inc
.include hold.inc
.include dcpath.inc
iinj_p 0 outp dc 0 ac 0
iinj_n 0 outn dc 0 ac 0
.control
op
.include oppoint.inc
ac dec 40 100 100meg
let g_cl = (v(outp) - v(outn)) / (v(inp) - v(inn))
let ve1 = v(xdut.sp) - v(xdut.sn)
let a_fwd = (v(outp) - v(outn)) / ve1
let g_cl_db = db(g_cl)
meas ac g1k find g_cl_db at=1k
let g3 = g1k - 3
meas ac bw when g_cl_db=g3 fall=1
let bw_khz = bw / 1e3
print bw_khz
* the closed-loop response for the datasheet's plot (tools/ds_plots.py)
let gcl_db = db(g_cl)
let gcl_deg = 180 / pi * cph(g_cl)
set wr_singlescale
set wr_vecnames
wrdata loop_dm.dat gcl_db gcl_deg
alter vtsp acmag = 0
alter vtsn acmag = 0
alter iinj_p acmag = 1u
alter iinj_n acmag = 1u
alter iinj_n acphase = 180
ac dec 40 100 100meg
let beta = -(v(xdut.sp) - v(xdut.sn)) / (v(outp) - v(outn))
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
