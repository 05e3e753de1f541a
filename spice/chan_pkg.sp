* ----------------------------------------------------------------------------
* chan_pkg.sp    Coupled 25 mm package trace, three lines
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* One millimetre of three coupled lines, victim in the middle
* ----------------------------------------------------------------------------

* Series branches are parallel R-L pairs fitted to R = sqrt(Rdc^2 + Rs^2 f / 1 GHz)
* with Rs = 1.40 ohm per mm, from 30 MHz to 20 GHz. Shunt branches are series
* R-C pairs fitted to a loss tangent of 0.025 over the same band. Each fit is within
* 8 %. The fitted branches carry the internal inductance of the skin effect, so the
* external inductance is smaller than Z0 and the delay alone would suggest.
* km and cm set -29.9 dB far-end crosstalk at 1 GHz from each aggressor. Each line's
* ground and coupling capacitance add up to 172.17 fF, the clock trace's cg, so a
* change of coupling must move cg_outer and cg_inner with it.

.subckt chan_pkg_mm in_a1 in_v in_a2 out_a1 out_v out_a2 gnd
.param rdc      = 0.24
.param rs0      = 0.98105
.param rs1      = 0.34552
.param rs2      = 4.4554
.param rs3      = 1.276
.param ls0      = 780.7p
.param ls1      = 47.016p
.param ls2      = 103.67p
.param ls3      = 5.0771p
.param lext     = 250p
.param cg_outer = 162.60f
.param cg_inner = 153.02f
.param cm       = 9.5731f
.param km       = 0.23305
.param rd0      = 6.483e+05
.param rd1      = 67321
.param rd2      = 6353
.param rd3      = 448.55
.param cd0      = 8.1832f
.param cd1      = 7.1598f
.param cd2      = 6.8933f
.param cd3      = 8.8704f

* aggressor a1
rdc_a1   in_a1    s0_a1    {rdc}
rs0_a1   s0_a1    s1_a1    {rs0}
ls0_a1   s0_a1    s1_a1    {ls0}
rs1_a1   s1_a1    s2_a1    {rs1}
ls1_a1   s1_a1    s2_a1    {ls1}
rs2_a1   s2_a1    s3_a1    {rs2}
ls2_a1   s2_a1    s3_a1    {ls2}
rs3_a1   s3_a1    s4_a1    {rs3}
ls3_a1   s3_a1    s4_a1    {ls3}
l_a1     s4_a1    out_a1   {lext}
cg_a1    out_a1   gnd      {cg_outer}
rd0_a1   out_a1   d0_a1    {rd0}
cd0_a1   d0_a1    gnd      {cd0}
rd1_a1   out_a1   d1_a1    {rd1}
cd1_a1   d1_a1    gnd      {cd1}
rd2_a1   out_a1   d2_a1    {rd2}
cd2_a1   d2_a1    gnd      {cd2}
rd3_a1   out_a1   d3_a1    {rd3}
cd3_a1   d3_a1    gnd      {cd3}

* victim
rdc_v    in_v     s0_v     {rdc}
rs0_v    s0_v     s1_v     {rs0}
ls0_v    s0_v     s1_v     {ls0}
rs1_v    s1_v     s2_v     {rs1}
ls1_v    s1_v     s2_v     {ls1}
rs2_v    s2_v     s3_v     {rs2}
ls2_v    s2_v     s3_v     {ls2}
rs3_v    s3_v     s4_v     {rs3}
ls3_v    s3_v     s4_v     {ls3}
l_v      s4_v     out_v    {lext}
cg_v     out_v    gnd      {cg_inner}
rd0_v    out_v    d0_v     {rd0}
cd0_v    d0_v     gnd      {cd0}
rd1_v    out_v    d1_v     {rd1}
cd1_v    d1_v     gnd      {cd1}
rd2_v    out_v    d2_v     {rd2}
cd2_v    d2_v     gnd      {cd2}
rd3_v    out_v    d3_v     {rd3}
cd3_v    d3_v     gnd      {cd3}

* aggressor a2
rdc_a2   in_a2    s0_a2    {rdc}
rs0_a2   s0_a2    s1_a2    {rs0}
ls0_a2   s0_a2    s1_a2    {ls0}
rs1_a2   s1_a2    s2_a2    {rs1}
ls1_a2   s1_a2    s2_a2    {ls1}
rs2_a2   s2_a2    s3_a2    {rs2}
ls2_a2   s2_a2    s3_a2    {ls2}
rs3_a2   s3_a2    s4_a2    {rs3}
ls3_a2   s3_a2    s4_a2    {ls3}
l_a2     s4_a2    out_a2   {lext}
cg_a2    out_a2   gnd      {cg_outer}
rd0_a2   out_a2   d0_a2    {rd0}
cd0_a2   d0_a2    gnd      {cd0}
rd1_a2   out_a2   d1_a2    {rd1}
cd1_a2   d1_a2    gnd      {cd1}
rd2_a2   out_a2   d2_a2    {rd2}
cd2_a2   d2_a2    gnd      {cd2}
rd3_a2   out_a2   d3_a2    {rd3}
cd3_a2   d3_a2    gnd      {cd3}

* coupling to the neighbours
k_a1     l_a1     l_v      {km}
k_a2     l_a2     l_v      {km}
cm_a1    out_a1   out_v    {cm}
cm_a2    out_a2   out_v    {cm}
.ends chan_pkg_mm

* ----------------------------------------------------------------------------
* 25 mm trace
* ----------------------------------------------------------------------------

.subckt chan_pkg tx_v tx_a1 tx_a2 rx_v rx_a1 rx_a2 gnd
x1   tx_a1  tx_v   tx_a2  a1_1   v_1    a2_1   gnd chan_pkg_mm
x2   a1_1   v_1    a2_1   a1_2   v_2    a2_2   gnd chan_pkg_mm
x3   a1_2   v_2    a2_2   a1_3   v_3    a2_3   gnd chan_pkg_mm
x4   a1_3   v_3    a2_3   a1_4   v_4    a2_4   gnd chan_pkg_mm
x5   a1_4   v_4    a2_4   a1_5   v_5    a2_5   gnd chan_pkg_mm
x6   a1_5   v_5    a2_5   a1_6   v_6    a2_6   gnd chan_pkg_mm
x7   a1_6   v_6    a2_6   a1_7   v_7    a2_7   gnd chan_pkg_mm
x8   a1_7   v_7    a2_7   a1_8   v_8    a2_8   gnd chan_pkg_mm
x9   a1_8   v_8    a2_8   a1_9   v_9    a2_9   gnd chan_pkg_mm
x10  a1_9   v_9    a2_9   a1_10  v_10   a2_10  gnd chan_pkg_mm
x11  a1_10  v_10   a2_10  a1_11  v_11   a2_11  gnd chan_pkg_mm
x12  a1_11  v_11   a2_11  a1_12  v_12   a2_12  gnd chan_pkg_mm
x13  a1_12  v_12   a2_12  a1_13  v_13   a2_13  gnd chan_pkg_mm
x14  a1_13  v_13   a2_13  a1_14  v_14   a2_14  gnd chan_pkg_mm
x15  a1_14  v_14   a2_14  a1_15  v_15   a2_15  gnd chan_pkg_mm
x16  a1_15  v_15   a2_15  a1_16  v_16   a2_16  gnd chan_pkg_mm
x17  a1_16  v_16   a2_16  a1_17  v_17   a2_17  gnd chan_pkg_mm
x18  a1_17  v_17   a2_17  a1_18  v_18   a2_18  gnd chan_pkg_mm
x19  a1_18  v_18   a2_18  a1_19  v_19   a2_19  gnd chan_pkg_mm
x20  a1_19  v_19   a2_19  a1_20  v_20   a2_20  gnd chan_pkg_mm
x21  a1_20  v_20   a2_20  a1_21  v_21   a2_21  gnd chan_pkg_mm
x22  a1_21  v_21   a2_21  a1_22  v_22   a2_22  gnd chan_pkg_mm
x23  a1_22  v_22   a2_22  a1_23  v_23   a2_23  gnd chan_pkg_mm
x24  a1_23  v_23   a2_23  a1_24  v_24   a2_24  gnd chan_pkg_mm
x25  a1_24  v_24   a2_24  rx_a1  rx_v   rx_a2  gnd chan_pkg_mm
.ends chan_pkg
