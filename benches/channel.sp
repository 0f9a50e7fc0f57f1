* interposer channel insertion loss and delay
.include ../bench/chan_3line.sp

* victim source and load
Vsrc src 0 dc 0 ac 1
Rsrc src vn 50
Rload vf 0 50

* neighbour terminations
Ran an 0 50
Raf af 0 50
Rbn bn 0 50
Rbf bf 0 50

* The line is simulated without its 150f end pads, so the loss is that of the
* line alone with no de-embedding.
Xline vn an bn vf af bf chan_3line_bare

.ac lin 800 10meg 8g

.control
run

* S21 against the 50 ohm reference
let s21 = 2*v(vf)/v(src)
let loss = -db(s21)
let delay = -1e12*cph(s21)/(2*pi*real(frequency))

* loss and phase delay at 4 GHz
meas ac loss_db find loss at=4e9
meas ac td_ps find delay at=4e9
.endc

.end
