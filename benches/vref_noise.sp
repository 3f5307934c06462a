* vref_noise: noise density at VREF, FINE 64, real bias and refdac with the LDO as its load

vsup VDD 0 dc {vdd} ac 1

* EN high and FAST low, as after start-up
xen 0 0 0 VDD VDD EN sky130_fd_sc_hd__inv_1
xfast 0 0 0 VDD VDD FAST sky130_fd_sc_hd__buf_1

* FINE = 64 and SS = 7
xf6 0 0 0 VDD VDD FINE6 sky130_fd_sc_hd__inv_1
xf5 VDD 0 0 VDD VDD FINE5 sky130_fd_sc_hd__inv_1
xf4 VDD 0 0 VDD VDD FINE4 sky130_fd_sc_hd__inv_1
xf3 VDD 0 0 VDD VDD FINE3 sky130_fd_sc_hd__inv_1
xf2 VDD 0 0 VDD VDD FINE2 sky130_fd_sc_hd__inv_1
xf1 VDD 0 0 VDD VDD FINE1 sky130_fd_sc_hd__inv_1
xf0 VDD 0 0 VDD VDD FINE0 sky130_fd_sc_hd__inv_1
xs2 0 0 0 VDD VDD SS2 sky130_fd_sc_hd__inv_1
xs1 0 0 0 VDD VDD SS1 sky130_fd_sc_hd__inv_1
xs0 0 0 0 VDD VDD SS0 sky130_fd_sc_hd__inv_1

* tuning path
xbias VDD 0 EN FAST IB_DAC IB_LDO IB_CP BIAS_OK bias
xdac VDD 0 IB_DAC FINE6 FINE5 FINE4 FINE3 FINE2 FINE1 FINE0 SS2 SS1 SS0 VREF refdac
xldo VDD 0 EN IB_LDO VREF VREG ldo

* cpbias's input diode takes IB_CP; the ring's DC load, about 1 mA
xncp IB_CP IB_CP 0 0 sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.6 ps=20.6
xrload VREG 0 0 sky130_fd_pr__res_high_po_5p73 l=20

* routing, about 100 um a net
cwvref VREF 0 15f
cwvreg VREG 0 15f
cwdac IB_DAC 0 15f
cwldo IB_LDO 0 15f
cwcp IB_CP 0 15f

* The default sparse solver: KLU breaks .noise.
.control
set num_threads=1
op
noise v(VREF) vsup dec 10 10k 100meg
setplot noise1

* points 10, 20 and 30 of the sweep fall on 0.1, 1 and 10 MHz
let f = frequency
let nd = onoise_spectrum
if length(nd) < 41
  echo "error: the noise sweep stopped early"
  quit 1
end
if abs(f[10] / 1e5 - 1) > 1e-3 or abs(f[20] / 1e6 - 1) > 1e-3 or abs(f[30] / 1e7 - 1) > 1e-3
  echo "error: the noise sweep missed its points"
  quit 1
end
let vref_100k_nv = nd[10] * 1e9
let vref_1m_nv = nd[20] * 1e9
let vref_10m_nv = nd[30] * 1e9
let points = vector(3)
let points[0] = vref_100k_nv
let points[1] = vref_1m_nv
let points[2] = vref_10m_nv
let worst_nv = vecmax(points)

* a NaN fails both comparisons
let plausible = (vecmin(points) gt 0) and (worst_nv lt 1e6)
if plausible = 0
  echo "error: noise density not positive and finite"
  quit 1
end
echo "vref_100k_nv = $&vref_100k_nv"
echo "vref_1m_nv = $&vref_1m_nv"
echo "vref_10m_nv = $&vref_10m_nv"
echo "worst_nv = $&worst_nv"
.endc
.end
