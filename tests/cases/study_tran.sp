* tuning loop of the tran bench, for the VCO study's reading of its points
.control
let point = 0
let tunes = vector(6)
let tunes[0] = 0
let tunes[1] = 0.3
let tunes[2] = 0.4
let tunes[3] = 0.5
let tunes[4] = 0.6
let tunes[5] = 1.2
while point < 6
  let bias = tunes[point]
  let point = point + 1
end
.endc
.end
