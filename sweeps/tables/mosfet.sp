* device table sweep of sky130_fd_pr__@DEVICE@, W = @WIDTH@ um, L = @LENGTH@ um, nf = 1, written by swelt::tables::deck from sweeps/tables/mosfet.sp
@MODELS@
.temp @TEMP@

* sources face so that the swept values are the table's, magnitudes for a pfet
vg @GATE@ dc 0
vd @DRAIN@ dc 0
vb @BODY@ dc 0
xm1 d g 0 b sky130_fd_pr__@DEVICE@ w=@WIDTH@ l=@LENGTH@ nf=1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set appendwrite

* series resistance at full drive
* the kit puts nrs and nrd squares of diffusion in series with the channel, so the
* operating-point conductances are referred to internal nodes and are corrected below
alter vg dc = @FULL@
alter vd dc = @FULL@
op
let id_full = abs(i(vd))
let rs = (@FULL@ - abs(@m.xm1.msky130_fd_pr__@DEVICE@[vgs])) / id_full
let rd = (@FULL@ - abs(@m.xm1.msky130_fd_pr__@DEVICE@[vds])) / id_full - rs
wrdata series.txt rs rd
set rs = "$&rs"
set rd = "$&rd"
destroy

* grid
save v(d) v(b) i(vd) @m.xm1.msky130_fd_pr__@DEVICE@[gm] @m.xm1.msky130_fd_pr__@DEVICE@[gds] @m.xm1.msky130_fd_pr__@DEVICE@[gmbs] @m.xm1.msky130_fd_pr__@DEVICE@[cgg] @m.xm1.msky130_fd_pr__@DEVICE@[cgso] @m.xm1.msky130_fd_pr__@DEVICE@[cgdo] @m.xm1.msky130_fd_pr__@DEVICE@[cgbo] @m.xm1.msky130_fd_pr__@DEVICE@[cdd] @m.xm1.msky130_fd_pr__@DEVICE@[capbd] @m.xm1.msky130_fd_pr__@DEVICE@[css] @m.xm1.msky130_fd_pr__@DEVICE@[capbs]
foreach body @VSB@
  alter vb dc = $body
  dc vg @VGS@ vd @VDS@
  let vds = abs(v(d))
  let vsb = abs(v(b))
  let id = -i(vd)
  let degeneration = 1 + (@m.xm1.msky130_fd_pr__@DEVICE@[gm] + @m.xm1.msky130_fd_pr__@DEVICE@[gmbs] + @m.xm1.msky130_fd_pr__@DEVICE@[gds]) * $rs + @m.xm1.msky130_fd_pr__@DEVICE@[gds] * $rd
  let gm = @m.xm1.msky130_fd_pr__@DEVICE@[gm] / degeneration
  let gds = @m.xm1.msky130_fd_pr__@DEVICE@[gds] / degeneration
  let gmb = @m.xm1.msky130_fd_pr__@DEVICE@[gmbs] / degeneration
  let cgg = @m.xm1.msky130_fd_pr__@DEVICE@[cgg] + @m.xm1.msky130_fd_pr__@DEVICE@[cgso] + @m.xm1.msky130_fd_pr__@DEVICE@[cgdo] + @m.xm1.msky130_fd_pr__@DEVICE@[cgbo]
  let cdd = @m.xm1.msky130_fd_pr__@DEVICE@[cdd] + @m.xm1.msky130_fd_pr__@DEVICE@[cgdo] + @m.xm1.msky130_fd_pr__@DEVICE@[capbd]
  let css = @m.xm1.msky130_fd_pr__@DEVICE@[css] + @m.xm1.msky130_fd_pr__@DEVICE@[cgso] + @m.xm1.msky130_fd_pr__@DEVICE@[capbs]
  wrdata points.txt vds vsb id gm gds gmb cgg cdd css
  destroy
end
.endc
.end
