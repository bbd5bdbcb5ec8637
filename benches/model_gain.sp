* charge gain, loss, carry-over and common-mode gain over the trim codes
* ------------------------------------------------------------------
* model_gain.sp   Charge-amplifier parameters of the channel model
* ------------------------------------------------------------------

* Run from the model bench's folder, which holds the corner's header,
* the cells and copies of the charge amplifier's level and the fixture.
.include header.spice
.include cells.spice
.include welcs_chargeamp.spice
.include model_fixture.spice

.param code=0

* ------------------------------------------------------------------
* Reads
* ------------------------------------------------------------------
* Conversion 3 reads the residues of conversions 2 and 1 (both without
* a step) and gives the base line. Conversions 4, 5 and 6 read what the
* step of conversion 3 left, through a1, through a2 and the carry-over,
* and through the carry-over alone. qr2 and qr3 are the charges that the
* source put on the node in conversions 2 and 3. Each is written for the
* differential (d) and the common-mode (c) ammeter current.
*
* Only code 3 runs on to conversion 6, because loss and carry-over come
* from the output reset and the residue memory, which the trim does not
* touch. The other codes stop after conversion 4 to keep the run short.

.control
set num_threads=1
option klu
echo "code rd3 rd4 rd5 rd6 qr2 qr3 cd3 cd4 cq2 cq3" > gain.txt
let k = 0
while k < 8
  alterparam code = $&k
  reset
  save i(vamp) i(vamn)
  if k = 3
    tran 0.2n 395.8n
  else
    tran 0.2n 270.8n
  end
  let idiff = (i(vamp) - i(vamn)) / 2
  let icm = (i(vamp) + i(vamn)) / 2
  meas tran rd3 integ idiff from=187.2988n to=208.2320n
  meas tran rd4 integ idiff from=249.7984n to=270.7316n
  meas tran qr2 integ idiff from=145.7324n to=169.1698n
  meas tran qr3 integ idiff from=208.2320n to=231.6694n
  meas tran cd3 integ icm from=187.2988n to=208.2320n
  meas tran cd4 integ icm from=249.7984n to=270.7316n
  meas tran cq2 integ icm from=145.7324n to=169.1698n
  meas tran cq3 integ icm from=208.2320n to=231.6694n
  let rd5 = 0
  let rd6 = 0
  if k = 3
    meas tran rd5 integ idiff from=312.2980n to=333.2312n
    meas tran rd6 integ idiff from=374.7976n to=395.7308n
  end
  echo $&k $&rd3 $&rd4 $&rd5 $&rd6 $&qr2 $&qr3 $&cd3 $&cd4 $&cq2 $&cq3 >> gain.txt
  destroy all
  let k = k + 1
end
.endc

.end
