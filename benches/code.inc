* ------------------------------------------------------------------------------------------
* code.inc  static threshold code and ARM through kit buffers
* ------------------------------------------------------------------------------------------
*
* The code is the parameter code, which .control searches change by alterparam.

.param code = 16
.param armed = 1

* ---- code bits and ARM ------------------------------------------------------------------
Vc0     c0   0  {vdd*(floor(code/1)  - 2*floor(code/2))}
Vc1     c1   0  {vdd*(floor(code/2)  - 2*floor(code/4))}
Vc2     c2   0  {vdd*(floor(code/4)  - 2*floor(code/8))}
Vc3     c3   0  {vdd*(floor(code/8)  - 2*floor(code/16))}
Vc4     c4   0  {vdd*(floor(code/16) - 2*floor(code/32))}
Vc5     c5   0  {vdd*(floor(code/32) - 2*floor(code/64))}
Varm    armin 0 {vdd*armed}

Xb0     c0    0 0 vdig vdig d0  sky130_fd_sc_hd__buf_2
Xb1     c1    0 0 vdig vdig d1  sky130_fd_sc_hd__buf_2
Xb2     c2    0 0 vdig vdig d2  sky130_fd_sc_hd__buf_2
Xb3     c3    0 0 vdig vdig d3  sky130_fd_sc_hd__buf_2
Xb4     c4    0 0 vdig vdig d4  sky130_fd_sc_hd__buf_2
Xb5     c5    0 0 vdig vdig d5  sky130_fd_sc_hd__buf_2
Xbarm   armin 0 0 vdig vdig arm sky130_fd_sc_hd__buf_2

