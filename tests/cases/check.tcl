set failed 0

proc check {name condition} {
    global failed
    if {$condition} {
        puts "PASS $name"
    } else {
        puts "FAIL $name"
        set failed 1
    }
}
