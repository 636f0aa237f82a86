* gibra channel, verilog-a model: the ports of cfd_channel, the parameters from model_params.spice
* (written by model/characterise.py at each corner) and the modules compiled to gibra.osdi

.model gibra_gm_m gibra_gm gm={gm_gm} gain_d={gm_gain_d} gain_a={gm_gain_a} ilim_d={gm_ilim_d}
+ ilim_u={gm_ilim_u} ilim_a={gm_ilim_a} tau={gm_tau} tau2={gm_tau2}
+ tau_a={gm_tau_a} tau2_a={gm_tau2_a} pz_ratio={gm_pz_ratio} pz_tau={gm_pz_tau} vsel={dly_vsel}
.model gibra_delay_m gibra_delay tau_fast={dly_tau_fast} tau_slow={dly_tau_slow}
+ ibias_fast={dly_ibias_fast} ibias_slow={dly_ibias_slow}
+ gain={dly_gain} vsel={dly_vsel} tau_out={dly_tau_out} tau_out_slow={dly_tau_out_slow}
.model gibra_blr_cf gibra_blr rload={cf_rload} cnode={cf_cnode} gint={cf_gint} srate={cf_srate}
+ tau_s1={cf_tau_s1} tau_s2={cf_tau_s2} xref={cf_xref} xref_slow={cf_xref_slow}
+ vsel={dly_vsel} icmax={cf_icmax}
.model gibra_blr_arm gibra_blr rload={arm_rload} cnode={arm_cnode} gint={arm_gint} srate={arm_srate}
+ tau_s1={arm_tau_s1} tau_s2={arm_tau_s2} xref={arm_xref} xref_slow={arm_xref_slow}
+ vsel={dly_vsel} icmax={arm_icmax}
.model gibra_cmp_cf gibra_cmp a1={cmp_a1} vlin={cmp_vlin} tau1={cmp_tau1} gain={cmp_gain}
+ swing={cmp_swing} tau2={cmp_tau2} tauq={cmp_tauq} vtrip={cmpcf_vtrip} hyst={cmpcf_hyst}
.model gibra_cmp_arm gibra_cmp a1={cmp_a1} vlin={cmp_vlin} tau1={cmp_tau1} gain={cmp_gain}
+ swing={cmp_swing} tau2={cmp_tau2} tauq={cmp_tauq} vtrip={cmparm_vtrip} hyst={cmparm_hyst}
.model gibra_arm_m gibra_arm thold={arm_thold} tau_out={arm_tau_out} tau_arm={arm_tau_arm}

.subckt cfd_channel_model vdd vss inp inn ibias ithr dsel out arm
* bias pins held near their rest voltages
ribias ibias vss {pin_ibias_r}
rithr ithr vss {pin_ithr_r}

ngm inp inn dsel d u a gibra_gm_m
ndelay d u dsel cf gibra_delay_m
nblrcf cf x s dsel gibra_blr_cf
ncmpcf s x zc gibra_cmp_cf
nblrarm a ax sa dsel gibra_blr_arm
ncmparm sa ax ar gibra_cmp_arm
narm zc ar vdd out arm gibra_arm_m
.ends cfd_channel_model
