* band figures with BYP high
sp lin {{ band_points }} $&band_low $&band_high
let s21_db = db(s_2_1)
let s11_db = db(s_1_1)
let s22_db = db(s_2_2)
let s21_min_db = vecmin(s21_db)
let s11_max_db = vecmax(s11_db)
let s22_max_db = vecmax(s22_db)
echo "s21_min_db = $&s21_min_db"
echo "s11_max_db = $&s11_max_db"
echo "s22_max_db = $&s22_max_db"
