model resistor noise check: one rhigh segment in .noise

.include $SIGNOFF_HEADER

* KLU breaks .noise, and the header selects it.
.option sparse

Ibias  0      top    dc 10n ac 1
XR     top    0      0     rhigh  w=1u l=100u

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let resistor_ohm = v(top) / 10n
echo "resistor_ohm = $&resistor_ohm"
noise v(top) ibias dec 10 1k 100k
setplot previous
wrdata resistor_noise.txt onoise_spectrum
echo "resistor_done = 1"
.endc
.end
