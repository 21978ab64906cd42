# Add an sdf_cond beside every when

{ print }

/^[ \t]*when[ \t]*:/ {
    if (!match($0, /"[^"]*"/)) {
        print "add_sdf_cond.awk: no quoted when on line " NR > "/dev/stderr"
        failed = 1
        exit 1
    }
    when = substr($0, RSTART + 1, RLENGTH - 2)

    # Accept a plain conjunction only ("!A0&A1" gives "A0==1'b0&&A1==1'b1").
    # Anything else stops the copy, because a wrong condition would annotate
    # the wrong arc without a warning.
    count = split(when, terms, "&")
    cond = ""
    for (number = 1; number <= count; number++) {
        term = terms[number]
        level = "1'b1"
        if (substr(term, 1, 1) == "!") {
            level = "1'b0"
            term = substr(term, 2)
        }
        if (term !~ /^[A-Za-z_][A-Za-z0-9_]*$/) {
            print "add_sdf_cond.awk: when \"" when "\" on line " NR " is not a plain conjunction" > "/dev/stderr"
            failed = 1
            exit 1
        }
        cond = cond (cond == "" ? "" : "&&") term "==" level
    }
    indent = $0
    sub(/when.*/, "", indent)
    print indent "sdf_cond : \"" cond "\";"
    added++
}

END {
    if (failed)
        exit 1
    if (added == 0) {
        print "add_sdf_cond.awk: no when in the file" > "/dev/stderr"
        exit 1
    }
}
