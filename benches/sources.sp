* Bench sources shared by the front-end decks

* SUPPLY AND REFERENCES
vdd VDD 0 {vdd}
vrefp REFP_S 0 0.85
vrefn REFN_S 0 0.35
vvcm VCM_S 0 0.6
rrefp REFP_S REFP 10
rrefn REFN_S REFN 10
rvcm VCM_S VCM 10
crefp REFP 0 100p
crefn REFN 0 100p
cvcm VCM 0 100p

* BIAS CURRENT
* Pushed into the pin, where the mirror sinks it.
ibias VDD IBIAS 20u
cibias IBIAS 0 1p
