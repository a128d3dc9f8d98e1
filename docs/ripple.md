# SFDR with 10 mV of 1 MHz ripple on VDD

Made by `make ripple` (benches/ripple.toml, benches/ripple.sp; the whole channel with the
extracted core). Each run's printed figures, as signoff sim wrote them:

- ss_cold: ripple ss_cold: sfdr_db=70.279, sndr_db=67.182
- tt: ripple tt: sfdr_db=81.61, sndr_db=78.936
