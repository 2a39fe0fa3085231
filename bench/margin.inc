* phase margin at the first unity crossing of gain
let magnitude = db(gain)
let phase = 180 / pi * cph(gain)
meas ac crossing when magnitude = 0 fall = 1
meas ac phase_at find phase at = crossing
let margin = 180 + phase_at
let crossover = crossing / 1e6
