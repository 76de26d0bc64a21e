* {{design}} playback of the leakage tables, {{kit}} {{corner}}
{{models}}
.temp {{temperature}}
.option gmin={{gmin}} abstol={{abstol}} reltol=1e-6 itl1=500
* abstol is the state decks', for the same reasons. On IHP SG13G2 Newton settled no vector of adder_slice by
* itself at that abstol, and dynamic gmin stepping settled each one. An iteration limit of 20000 only put off the
* stepping, by 14 s a vector.

* the committed cell netlists
{{cells}}

* supplies and inputs
{{supplies}}
{{inputs}}

* mapped instances
{{instances}}

.save all

.control
set num_threads=1
set filetype=binary
set appendwrite
* the level of each input in each vector, in volts
{{levels}}
let vector = 0
while vector < {{vector_count}}
{{alters}}
  op
  let vector_index = const.vector
  write {{raw}}
  setplot const
  let vector = vector + 1
end
quit
.endc
.end
