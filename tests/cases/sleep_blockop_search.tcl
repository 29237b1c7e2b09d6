# Case: a sleep search result with only its sleep state
dict create sleep {code 66047 clock 1}
