# SFDR with 10 mV of 1 MHz ripple on VDD

Made by `make ripple` (benches/ripple.toml, benches/ripple.sp; the whole channel with the
extracted core). Each run's printed figures, as signoff sim wrote them:

- ss_cold: ripple ss_cold: sfdr_db=78.293, sndr_db=75.4
- tt: ripple tt: sfdr_db=86.963, sndr_db=84.794
