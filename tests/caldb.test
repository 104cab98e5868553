package require tcltest 2
namespace import -force tcltest::*

source [file join [file dirname [file normalize [info script]]] .. tools caldb.tcl]

# counts of an ideal converter with U0 = 1.12 V and xi = 0.9841
proc ideal_count {vin} {
    expr {log($vin / 1.12) / log(0.9841)}
}

proc record {vin count} {
    format "vin=%s count=%.9f" $vin $count
}

proc ideal_records {args} {
    join [lmap vin $args {record $vin [ideal_count $vin]}] \n
}

proc near {a b {tolerance 1e-6}} {
    expr {abs($a - $b) < $tolerance}
}

test caldb-ideal-1 {ideal counts calibrate to zero error at 10 mV} -body {
    set records [caldb::parse [ideal_records 1.0 0.1 0.01]]
    near [caldb::error_db $records 0.01] 0.0
} -result 1

test caldb-known-1 {a 10 mV count taken at 9.5 mV reads 20 log10(0.95) low} -body {
    set text [join [list [record 1.0 [ideal_count 1.0]] [record 0.1 [ideal_count 0.1]] \
        [record 0.01 [ideal_count 0.0095]]] \n]
    format %.4f [caldb::error_db [caldb::parse $text] 0.01]
} -result -0.4455

test caldb-known-2 {a 10 mV count taken at 10.5 mV reads high by the same law} -body {
    set text [join [list [record 0.1 [ideal_count 0.1]] [record 0.01 [ideal_count 0.0105]] \
        [record 1.0 [ideal_count 1.0]]] \n]
    format %.4f [caldb::error_db [caldb::parse $text] 0.01]
} -result 0.4238

test caldb-order-1 {calibration points in either order give one answer} -body {
    set forward [caldb::parse [join [list [record 1.0 7] [record 0.1 151] [record 0.01 296]] \n]]
    set backward [caldb::parse [join [list [record 0.01 296] [record 0.1 151] [record 1.0 7]] \n]]
    list [format %.4f [caldb::error_db $forward 0.01]] [format %.4f [caldb::error_db $backward 0.01]]
} -result {-0.1389 -0.1389}

test caldb-db-1 {dB of a count is linear between the calibration points} -body {
    set calibration [caldb::calibrate [caldb::parse "vin=0.1 count=90\nvin=1.0 count=10"]]
    list [caldb::db_of $calibration 10] [caldb::db_of $calibration 90] [caldb::db_of $calibration 170]
} -result {-0.0 -20.0 -40.0}

test caldb-missing-1 {a missing 100 mV record fails} -body {
    caldb::error_db [caldb::parse [ideal_records 1.0 0.01]] 0.01
} -returnCodes error -match glob -result {*no record at 0.1 V*}

test caldb-missing-2 {a missing 1.0 V record fails} -body {
    caldb::error_db [caldb::parse [ideal_records 0.1 0.01]] 0.01
} -returnCodes error -match glob -result {*no record at 1 V*}

test caldb-missing-3 {a missing test record fails} -body {
    caldb::error_db [caldb::parse [ideal_records 1.0 0.1]] 0.01
} -returnCodes error -match glob -result {*no record at 0.01 V*}

test caldb-garbled-1 {a count that is no number fails} -body {
    caldb::parse "vin=1.0 count=7\nvin=0.1 count=1x1\nvin=0.01 count=296"
} -returnCodes error -match glob -result {*line 2 is not a record*}

test caldb-garbled-2 {a record without its count fails} -body {
    caldb::parse "vin=1.0 count=7\nvin=0.1"
} -returnCodes error -match glob -result {*line 2 is not a record*}

test caldb-garbled-3 {an empty input fails} -body {
    caldb::parse "\n\n"
} -returnCodes error -result {caldb: no records}

test caldb-duplicate-1 {two records at one input fail} -body {
    caldb::parse "vin=1.0 count=7\nvin=0.1 count=151\nvin=0.10 count=152"
} -returnCodes error -match glob -result {*0.1 V has two records*}

test caldb-swapped-1 {calibration counts in the wrong order fail} -body {
    caldb::calibrate [caldb::parse "vin=1.0 count=151\nvin=0.1 count=7"]
} -returnCodes error -match glob -result {*is not above*}

test caldb-phase-1 {counts on the ideal line give no error at any phase} -body {
    caldb::worst_phase_db [caldb::parse "vin=1.0 count=5.5\nvin=0.1 count=90.5\nvin=0.01 count=175.5"] 0.01
} -result 0.0

test caldb-phase-2 {a 0.4 code curve error costs one whole code at the worst phase} -body {
    set records [caldb::parse "vin=0.1 count=90.5\nvin=0.01 count=175.9\nvin=1.0 count=5.5"]
    list [format %.4f [caldb::worst_phase_db $records 0.01]] [format %.4f [caldb::error_db $records 0.01]]
} -result {-0.2353 -0.0941}

test caldb-phase-3 {the opposite curve error has the opposite sign} -body {
    caldb::worst_phase_db [caldb::parse "vin=1.0 count=5.5\nvin=0.1 count=90.5\nvin=0.01 count=175.1"] 0.01
} -match glob -result {0.235*}

test caldb-cli-1 {the command line prints each error and fails on a missing record} -body {
    set good [makeFile "vin=1.0 count=7\nvin=0.1 count=151\nvin=0.01 count=296" good.rec]
    set bad [makeFile "vin=1.0 count=7\nvin=0.01 count=296" bad.rec]
    set script [file join [file dirname [file normalize [info script]]] .. tools caldb.tcl]
    set out [exec [info nameofexecutable] $script $good]
    set code [catch {exec [info nameofexecutable] $script $bad} message]
    list $out $code [string match *0.1* $message]
} -result {{vin=0.01 error_db=-0.1389} 1 1}

test caldb-fit-1 {counts on a logarithmic line fit with no error} -body {
    set pairs {}
    foreach vin {1.0 0.5 0.2 0.1 0.05 0.02 0.01} {
        lappend pairs $vin [ideal_count $vin]
    }
    near [caldb::fit_error_db $pairs] 0.0
} -result 1

test caldb-fit-2 {one count two codes high at a 0.1 dB step is 0.2 dB off less the fit's share} -body {
    # ideal line 100 codes a decade; the 0.1 V point sits 2 codes high
    set pairs {1.0 0 0.1 102 0.01 200}
    format %.4f [caldb::fit_error_db $pairs]
} -result 0.2667

test caldb-fit-3 {a point low reads negative} -body {
    format %.4f [caldb::fit_error_db {1.0 0 0.1 98 0.01 200}]
} -result -0.2667

test caldb-fit-4 {too few points or a garbled pair fail} -body {
    list [catch {caldb::fit_error_db {1.0 0 0.1 100}}] [catch {caldb::fit_error_db {1.0 0 0.1 x 0.01 200}}]
} -result {1 1}

test caldb-count-1 {with the latch tripping at zero the count sits where the preamp output crosses zero} -body {
    list [caldb::unrounded_count 153 0.0132 -0.0097] [caldb::unrounded_count 153 -0.003 0.001]
} -match glob -result {152.57* 152.75}

test caldb-count-2 {an over-range code has no decision before it} -body {
    caldb::unrounded_count 0 0 -0.5
} -result 0.0

test caldb-count-3 {the crossing is taken about the latch's trip level} -body {
    list [format %.4f [caldb::unrounded_count 153 0.0132 -0.0097 -0.00059]] \
        [format %.4f [caldb::unrounded_count 180 -0.0003 -0.0023 -0.0005]] \
        [format %.4f [caldb::unrounded_count 153 0.0132 -0.0097 0.00059]]
} -result {152.6022 179.1000 152.5507}

test caldb-count-4 {a crossing outside the trip step fails} -body {
    list [catch {caldb::unrounded_count 180 -0.0003 -0.0023}] \
        [catch {caldb::unrounded_count 180 0.0021 0.0001 0.0}] \
        [catch {caldb::unrounded_count 180 0.0003 -0.0023 0.0005} message] \
        [string match {*outside the trip step} $message]
} -result {1 1 1 1}

test caldb-count-5 {the tolerance widens the step and the count stays inside it} -body {
    list [catch {caldb::unrounded_count 40 0.002 -0.0002 -0.000205}] \
        [caldb::unrounded_count 40 0.002 -0.0002 -0.000205 10e-6] \
        [caldb::unrounded_count 40 0.002 -0.0002 0.002005 10e-6]
} -result {1 40.0 39.0}

test caldb-count-6 {flat or garbled outputs and a garbled level fail} -body {
    list [catch {caldb::unrounded_count 20 0.001 0.001}] [catch {caldb::unrounded_count 20 x -0.001}] \
        [catch {caldb::unrounded_count 20 0.001 -0.001 y}] [catch {caldb::unrounded_count 20 0.001}]
} -result {1 1 1 1}

test caldb-worst-1 {the fit error picks the larger distance in either order} -body {
    # 100 codes a decade; the 0.1 V point sits 2 codes high and the 0.03 V point 3 codes low
    set forward {1.0 0 0.1 102 0.03 149.29 0.01 200}
    set backward {0.01 200 0.03 149.29 0.1 102 1.0 0}
    list [format %.3f [caldb::fit_error_db $forward]] [format %.3f [caldb::fit_error_db $backward]]
} -result {-0.502 -0.502}

test caldb-worst-2 {the worst phase is the same for records in either order} -body {
    set forward [caldb::parse "vin=1.0 count=5.5\nvin=0.1 count=90.5\nvin=0.01 count=175.9"]
    set backward [caldb::parse "vin=0.01 count=175.9\nvin=0.1 count=90.5\nvin=1.0 count=5.5"]
    list [format %.4f [caldb::worst_phase_db $forward 0.01]] [format %.4f [caldb::worst_phase_db $backward 0.01]]
} -result {-0.2353 -0.2353}

test caldb-log-1 {log-spaced inputs read the level they were converted at} -body {
    # the 46.4 mV count taken at half that input reads 6.02 dB low
    set text [join [list [record 1.0 [ideal_count 1.0]] [record 0.1 [ideal_count 0.1]] \
        [record 0.464 [ideal_count 0.464]] [record 0.0464 [ideal_count 0.0232]] \
        [record 0.0215 [ideal_count 0.0215]]] \n]
    set records [caldb::parse $text]
    list [near [caldb::error_db $records 0.464] 0.0] [format %.4f [caldb::error_db $records 0.0464]] \
        [near [caldb::error_db $records 0.0215] 0.0]
} -result {1 -6.0206 1}

test caldb-log-2 {a count taken at twice the input reads high by the same amount} -body {
    set text [join [list [record 0.0215 [ideal_count 0.043]] [record 0.1 [ideal_count 0.1]] \
        [record 1.0 [ideal_count 1.0]]] \n]
    format %.4f [caldb::error_db [caldb::parse $text] 0.0215]
} -result 6.0206

cleanupTests
