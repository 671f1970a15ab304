* tb_write: column write bench. Same column as tb_read (2 x 16 QCCM12T, colpath, senseamp,
* lumped wire capacitance, ideal control sources in the bench only).
* Template filled by plaquad/benches/bench_column.py (tokens between @ signs); the deck runs in build/.
* Sequence: precharge until @T_PCH@; at @T_PCH@ PCHB rises and WEN, WSEL0 rise (the write
* driver and write mux drive column 0's pair from DIN); WL0 ramps 0->VDD in @TR_WL@ from
* @T_WL@ and stays on @T_WL_ON@ after its 50 % point; then WEN/WSEL0 fall and precharge returns.
* The write time is WL0's 50 % point to the last of the four nodes I1..I4 of the target cell
* crossing VDD/2; the final levels of every cell are checked after the cycle.
@LIB@
.include @CELL@
.include @COLPATH@
.include @SENSEAMP@
.temp @TEMP@
@OPTIONS@
Vdd vdd 0 @VDD@
Vpchb pchb 0 PWL(0 0 @T_PCH@ 0 '@T_PCH@+50p' @VDD@ @T_PCH2@ @VDD@ '@T_PCH2@+50p' 0)
Vrs0 rselb0 0 @VDD@
Vrs1 rselb1 0 @VDD@
Vws0 wsel0 0 PWL(0 0 @T_PCH@ 0 '@T_PCH@+50p' @VDD@ @T_WEOFF@ @VDD@ '@T_WEOFF@+50p' 0)
Vws1 wsel1 0 0
Vwen wen 0 PWL(0 0 @T_PCH@ 0 '@T_PCH@+50p' @VDD@ @T_WEOFF@ @VDD@ '@T_WEOFF@+50p' 0)
Vdin din 0 @VDIN@
Vwl wl0 0 PWL(0 0 @T_WL@ 0 '@T_WL@+@TR_WL@' @VDD@ @T_WLF@ @VDD@ '@T_WLF@+@TR_WL@' 0)
Vse se 0 0
@WLOFF@
xcp pchb rselb0 rselb1 wsel0 wsel1 wen din bl0 bln0 bl1 bln1 sain sainb vdd 0 colpath
xsa se sain sainb dout doutb vdd 0 senseamp
Cdo dout 0 @CLOAD@
Cdob doutb 0 @CLOAD@
* bitline wiring capacitance: 16 x the per-cell value extracted from the QCCM12T layout (or the
* estimate when no extraction is available), see plaquad/benches/bench_column.py wire_caps()
Cw0 bl0 0 @CBL@
Cw1 bln0 0 @CBLN@
Cw2 bl1 0 @CBL@
Cw3 bln1 0 @CBLN@
Cw4 sain 0 @CSA@
Cw5 sainb 0 @CSA@
@ARRAY@
.control
let k = @K0@
dowhile k <= @K1@
@MC@
  tran @TSTEP@ @T_END@
  meas tran twl when v(wl0)=@VHALF@ rise=1
@MEAS@
  let k = k + 1
end
@SAVE@
.endc
.end
