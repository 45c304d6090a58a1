Parameter files for the model's tests, written here. hand.json has constant on-currents, so every figure has a
closed form: the output moves as C dv/dt = I - v/R into 41 pF and 5 kOhm. The others break one thing each.
