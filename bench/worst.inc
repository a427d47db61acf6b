* Worst of several figures
* Reads the vectors values and valid (1 where the figure exists, 0 where it
* failed) and sense (1 picks the largest value, -1 the smallest). Sets worst
* and worst_at, its index, among the valid values, and invalid, the count of
* the others. worst_at is -1 where no value is valid.
let worst_n = length(values)
let worst = 0
let worst_at = -1
let invalid = 0
let worst_i = 0
while worst_i lt worst_n
  if valid[worst_i] gt 0
    if worst_at lt 0
      let worst = values[worst_i]
      let worst_at = worst_i
    else
      if sense*values[worst_i] gt sense*worst
        let worst = values[worst_i]
        let worst_at = worst_i
      end
    end
  else
    let invalid = invalid + 1
  end
  let worst_i = worst_i + 1
end
