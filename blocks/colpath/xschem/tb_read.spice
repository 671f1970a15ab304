* tb_read: column read bench. 2 bitline pairs x 16 QCCM12T (xschem netlist of the cell), the
* colpath block (precharge/EQ, 2:1 mux, write driver idle) and the senseamp block; wire
* capacitance lumped per bitline; ideal control sources (bench only).
* Template filled by plaquad/benches/bench_column.py (tokens between @ signs); the deck runs in build/.
* Sequence: precharge until PCHB rises at @T_PCH@; WL0 ramps 0->VDD in @TR_WL@ from @T_WL@;
* SE rises (50 % point) @T_SE_DELAY@ after WL0's 50 % point; WL0 falls @T_WL_ON@ after its
* 50 % point, then precharge returns. Column 0 is read (RSELB0 = 0), column 1 half-selected.
@LIB@
.include @CELL@
.include @COLPATH@
.include @SENSEAMP@
.temp @TEMP@
@OPTIONS@
Vdd vdd 0 @VDD@
Vpchb pchb 0 PWL(0 0 @T_PCH@ 0 '@T_PCH@+50p' @VDD@ @T_PCH2@ @VDD@ '@T_PCH2@+50p' 0)
Vrs0 rselb0 0 0
Vrs1 rselb1 0 @VDD@
Vws0 wsel0 0 0
Vws1 wsel1 0 0
Vwen wen 0 0
Vdin din 0 0
Vwl wl0 0 PWL(0 0 @T_WL@ 0 '@T_WL@+@TR_WL@' @VDD@ @T_WLF@ @VDD@ '@T_WLF@+@TR_WL@' 0)
Vse se 0 PWL(0 0 @T_SE0@ 0 '@T_SE0@+50p' @VDD@ @T_PCH2@ @VDD@ '@T_PCH2@+50p' 0)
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
  meas tran tse when v(se)=@VHALF@ rise=1
  meas tran vbl find v(bl0) at=tse
  meas tran vbln find v(bln0) at=tse
  meas tran vsa find v(sain) at=tse
  meas tran vsab find v(sainb) at=tse
  let dbl = abs(v(bl0)-v(bln0))
  meas tran t100 when dbl=0.1 rise=1
  let t100 = t100 - twl
  echo RESULT t100_$&k $&t100
  let dd = @DSIGN@
  meas tran tv when dd=@V90@ rise=1
  meas tran dfin find dd at=@T_WLF@
  let acc = tv - twl
  let sw = abs(vbl - vbln)
  let swsa = abs(vsa - vsab)
  echo RESULT access_$&k $&acc
  echo RESULT swing_$&k $&sw
  echo RESULT swingsa_$&k $&swsa
  echo RESULT dfin_$&k $&dfin
@MEAS@
  let k = k + 1
end
@SAVE@
.endc
.end
