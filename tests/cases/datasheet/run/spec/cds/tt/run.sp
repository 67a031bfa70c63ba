* run at tt, 1.2 V, 27 C
.param vdd=1.2
.param t0=1u frame=10u window=200n
.param order=0 signal=0
.param pedestal=1u vref=0.4 bias=1.1u
.param sample_a={t0+order*frame} sample_b={t0+(1-order)*frame}
.param reading_a={t0+frame+250n+order*250n} reading_b={t0+frame+250n+(1-order)*250n}
.param step={t0+frame/2}
.param warm=20n prior=100n gap=400n
.param prior_a={prior+order*gap} prior_b={prior+(1-order)*gap}
Xdut 0 iin col vcas samp_a samp_a_n samp_b samp_b_n in_a in_b read_a read_b park dual_memory
Xbias vcas 0 cascode_bias
Vsupply supply 0 {vdd}
Isensor supply iin PWL(0 {pedestal} {step} {pedestal} {step+1n} {pedestal+signal})
Ibias supply vcas {bias}
Vcolumn col 0 {vref}
Vsamp_a samp_a 0 PWL(0 {vdd} {warm} {vdd} {warm+1n} 0  {prior_a} 0 {prior_a+1n} {vdd} {prior_a+window} {vdd} {prior_a+window+1n} 0  {sample_a} 0 {sample_a+1n} {vdd} {sample_a+window} {vdd} {sample_a+window+1n} 0)
Vsamp_a_n samp_a_n 0 PWL(0 0 {warm} 0 {warm+1n} {vdd}  {prior_a} {vdd} {prior_a+1n} 0 {prior_a+window} 0 {prior_a+window+1n} {vdd}  {sample_a} {vdd} {sample_a+1n} 0 {sample_a+window} 0 {sample_a+window+1n} {vdd})
Vin_a in_a 0 PWL(0 {vdd} {warm+10n} {vdd} {warm+11n} 0  {prior_a-3n} 0 {prior_a-2n} {vdd} {prior_a+window+10n} {vdd} {prior_a+window+11n} 0  {sample_a-3n} 0 {sample_a-2n} {vdd} {sample_a+window+10n} {vdd} {sample_a+window+11n} 0)
Vread_a read_a 0 PWL(0 0 {reading_a} 0 {reading_a+1n} {vdd} {reading_a+200n} {vdd} {reading_a+201n} 0)
Vsamp_b samp_b 0 PWL(0 {vdd} {warm} {vdd} {warm+1n} 0  {prior_b} 0 {prior_b+1n} {vdd} {prior_b+window} {vdd} {prior_b+window+1n} 0  {sample_b} 0 {sample_b+1n} {vdd} {sample_b+window} {vdd} {sample_b+window+1n} 0)
Vsamp_b_n samp_b_n 0 PWL(0 0 {warm} 0 {warm+1n} {vdd}  {prior_b} {vdd} {prior_b+1n} 0 {prior_b+window} 0 {prior_b+window+1n} {vdd}  {sample_b} {vdd} {sample_b+1n} 0 {sample_b+window} 0 {sample_b+window+1n} {vdd})
Vin_b in_b 0 PWL(0 {vdd} {warm+10n} {vdd} {warm+11n} 0  {prior_b-3n} 0 {prior_b-2n} {vdd} {prior_b+window+10n} {vdd} {prior_b+window+11n} 0  {sample_b-3n} 0 {sample_b-2n} {vdd} {sample_b+window+10n} {vdd} {sample_b+window+11n} 0)
Vread_b read_b 0 PWL(0 0 {reading_b} 0 {reading_b+1n} {vdd} {reading_b+200n} {vdd} {reading_b+201n} 0)
Vpark park 0 PWL(0 {vdd}  {prior} {vdd} {prior+1n} 0 {prior+window+7n} 0 {prior+window+8n} {vdd}  {prior+gap} {vdd} {prior+gap+1n} 0 {prior+gap+window+7n} 0 {prior+gap+window+8n} {vdd}  {t0} {vdd} {t0+1n} 0 {t0+window+7n} 0 {t0+window+8n} {vdd}  {t0+frame} {vdd} {t0+frame+1n} 0 {t0+frame+window+7n} 0 {t0+frame+window+8n} {vdd})
.param vdd=1.2
.param signoff_spare0=0 signoff_spare1=0 signoff_spare2=0 signoff_spare3=0 signoff_spare4=0 signoff_spare5=0 signoff_spare6=0 signoff_spare7=0 signoff_spare8=0 signoff_spare9=0 signoff_spare10=0 signoff_spare11=0 signoff_spare12=0 signoff_spare13=0 signoff_spare14=0 signoff_spare15=0 signoff_spare16=0 signoff_spare17=0 signoff_spare18=0 signoff_spare19=0 signoff_spare20=0 signoff_spare21=0 signoff_spare22=0 signoff_spare23=0 signoff_spare24=0 signoff_spare25=0 signoff_spare26=0 signoff_spare27=0 signoff_spare28=0 signoff_spare29=0 signoff_spare30=0 signoff_spare31=0 signoff_spare32=0 signoff_spare33=0 signoff_spare34=0 signoff_spare35=0 signoff_spare36=0 signoff_spare37=0 signoff_spare38=0 signoff_spare39=0 signoff_spare40=0 signoff_spare41=0 signoff_spare42=0 signoff_spare43=0 signoff_spare44=0 signoff_spare45=0 signoff_spare46=0 signoff_spare47=0 signoff_spare48=0 signoff_spare49=0 signoff_spare50=0 signoff_spare51=0 signoff_spare52=0 signoff_spare53=0 signoff_spare54=0 signoff_spare55=0 signoff_spare56=0 signoff_spare57=0 signoff_spare58=0 signoff_spare59=0 signoff_spare60=0 signoff_spare61=0 signoff_spare62=0 signoff_spare63=0 signoff_spare64=0 signoff_spare65=0 signoff_spare66=0 signoff_spare67=0 signoff_spare68=0 signoff_spare69=0 signoff_spare70=0 signoff_spare71=0 signoff_spare72=0 signoff_spare73=0 signoff_spare74=0 signoff_spare75=0 signoff_spare76=0 signoff_spare77=0 signoff_spare78=0 signoff_spare79=0 signoff_spare80=0 signoff_spare81=0 signoff_spare82=0 signoff_spare83=0 signoff_spare84=0 signoff_spare85=0 signoff_spare86=0 signoff_spare87=0 signoff_spare88=0 signoff_spare89=0 signoff_spare90=0 signoff_spare91=0 signoff_spare92=0 signoff_spare93=0 signoff_spare94=0 signoff_spare95=0 signoff_spare96=0 signoff_spare97=0 signoff_spare98=0 signoff_spare99=0
