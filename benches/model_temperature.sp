* ONE CASE OF CODES AND SHUNT
* both ranges at every temperature and frequency of the table
alterparam code_hi = TABLE_CODE_HI
alterparam code_lo = TABLE_CODE_LO
alterparam shunt = TABLE_SHUNT
reset
foreach celsius TABLE_CELSIUS
  option temp=$celsius
  foreach hz TABLE_HZ
    ac lin 1 $hz $hz
    let zt_hi = abs(v(TABLE_COL_HI))
    let zt_lo = abs(v(TABLE_COL_LO))
    echo model_point TABLE_CASE TABLE_SHUNT $celsius $hz
    print zt_hi zt_lo
    destroy all
  end
end
