* PMOS gm/ID reference device

* A deck that includes this file runs these lines in its .control block, with vsup its own supply:
*   alter vsup dc=0
*   option reltol=1e-6
*   dc vgate -0.2 1.0 1m
*   meas dc raw_reference_vds avg v(sref_p)
*   wrdata reference.txt i(vref_p)
* The sweep is VSG and the written current is positive. Never include reference_device.spice in
* the same deck, because both sweep a source named vgate.

* M14p's composition, two 6 um by 10 um fingers at VSD = phi_t/2, well on the source
bref_p sref_p 0 v=8.617333262e-5*(temper+273.15)/2
vgate sref_p gate_p dc 0
xref_p drain_p gate_p sref_p sref_p sg13_lv_pmos w=12u l=10u ng=2 m=1
vref_p drain_p 0 0
