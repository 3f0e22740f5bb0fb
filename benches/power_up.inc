* islet power-up supplies
* The whole-IP benches start from zero supplies, as at power-up, because an
* operating point with the supplies up does not converge at every corner and
* sample. vdd, vdd_logic, the reference and in_source ramp up together in
* 1 us. The ramp has a point every 20 ns, because each point limits the time
* step, which at a few hundred mV of supply otherwise grows past what the
* devices follow. The supplies are measured through the zero-volt sources
* Vdd and Vlogic.
Vramp ramp 0 pwl(0 0 0.10u 0.00 0.12u 0.02 0.14u 0.04 0.16u 0.06 0.18u 0.08 0.20u 0.10 0.22u 0.12 0.24u 0.14 0.26u 0.16 0.28u 0.18 0.30u 0.20 0.32u 0.22 0.34u 0.24 0.36u 0.26 0.38u 0.28 0.40u 0.30 0.42u 0.32 0.44u 0.34 0.46u 0.36 0.48u 0.38 0.50u 0.40 0.52u 0.42 0.54u 0.44 0.56u 0.46 0.58u 0.48 0.60u 0.50 0.62u 0.52 0.64u 0.54 0.66u 0.56 0.68u 0.58 0.70u 0.60 0.72u 0.62 0.74u 0.64 0.76u 0.66 0.78u 0.68 0.80u 0.70 0.82u 0.72 0.84u 0.74 0.86u 0.76 0.88u 0.78 0.90u 0.80 0.92u 0.82 0.94u 0.84 0.96u 0.86 0.98u 0.88 1.00u 0.90 1.02u 0.92 1.04u 0.94 1.06u 0.96 1.08u 0.98 1.10u 1.00)
Bdd vdd_source 0 V = {vdd}*v(ramp)
Vdd vdd_source vdd 0
Blogic vdd_logic_source 0 V = {vdd_logic}*v(ramp)
Vlogic vdd_logic_source vdd_logic 0
Bref vref_source 0 V = {vdd/2}*v(ramp)
Rref vref_source vref 1k
Bin in_source 0 V = {vdd/2}*v(ramp)
