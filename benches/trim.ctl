* trim: frequency code at B = 4, then bias code at that frequency code
shell mkdir -p trim/freq trim/bias
setplot const
let hgmode = 1
let bcode = 4
let fcode = 0
while fcode < 16
  @CODES@
  ac lin 501 2.2G 2.7G
  @TESTER@
  if fcode < 10
    wrdata trim/freq/code_0{$&fcode}.txt freq_hz pout_dbm s11_db
  else
    wrdata trim/freq/code_{$&fcode}.txt freq_hz pout_dbm s11_db
  end
  destroy all
  let fcode = fcode + 1
end
shell @PYTHON@ -m lna.trim freq trim/freq --raw trim/freq.raw
load trim/freq.raw
set picked = "$&freq_code"
destroy all
setplot const
let fcode = $picked

let bcode = 0
while bcode < 8
  @CODES@
  ac lin 501 2.2G 2.7G
  @TESTER@
  wrdata trim/bias/code_{$&bcode}.txt freq_hz pout_dbm s11_db
  destroy all
  let bcode = bcode + 1
end
shell @PYTHON@ -m lna.trim bias trim/bias --raw trim/bias.raw
load trim/bias.raw
set picked = "$&bias_code"
destroy all
setplot const
let bcode = $picked
@CODES@
echo "freq_code = $&fcode"
echo "bias_code = $&bcode"
