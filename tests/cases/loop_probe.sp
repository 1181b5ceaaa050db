* loop gain probe check
* return side: VCCS g*v(b) pulled out of node a, with Ra || Ca
ga a 0 b 0 1m
ra a 0 10k
ca a 0 1n
* break
vprobe b a dc 0 ac 0
iprobe 0 b dc 0 ac 0
* forward side load
rb b 0 5k
cb b 0 0.1n
.control
alter vprobe ac=1
ac dec 10 1k 10meg
wrdata voltage_injection.txt v(b) v(a)
alter vprobe ac=0
alter iprobe ac=1
ac dec 10 1k 10meg
wrdata current_injection.txt i(vprobe)
.endc
.end
