* NOISE GAIN
* Ideal resistors beside the stage's Rg (noise gains above 10) or Rf (below 10) move the noise gain
* for the datasheet's sweep (make null-loop-gains). At the default of 10 both stand open. They
* count from the nominal 10 kohm and 90 kohm, so the deck prints the gain that it got.
.param noise_gain=10
.param r_beside_rg={noise_gain > 10 ? 90k / (noise_gain - 10) : 1e15}
.param r_beside_rf={noise_gain < 10 ? max(90k * (noise_gain - 1) / (10 - noise_gain), 1) : 1e15}
Rbeside_rg inn vref {r_beside_rg}
Rbeside_rf out inn {r_beside_rf}
