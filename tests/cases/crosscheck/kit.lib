library ("case_kit") {
    delay_model : "table_lookup";
    leakage_power_unit : "1nW";
    nom_temperature : 25.000000000;
    nom_voltage : 1.8000000000;
    cell ("case_nand2") {
        leakage_power () {
            value : 0.0004000000;
            when : "!A&B";
        }
        leakage_power () {
            value : 0.0000250000;
            when : "!A&!B";
        }
        leakage_power () {
            value : 0.0080000000;
            when : "A&B";
        }
        leakage_power () {
            value : 0.0002500000;
            when : "A&!B";
        }
        area : 3.7536000000;
        pin ("A") {
            direction : "input";
            /* a comment with a } brace */
        }
        pin ("B") {
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A) | (!B)";
        }
    }
    cell ("case_nand2_short") {
        leakage_power () {
            value : 0.0004000000;
            when : "!A&B";
        }
        leakage_power () {
            value : 0.0000250000;
            when : "!A&!B";
        }
        leakage_power () {
            value : 0.0080000000;
            when : "A&B";
        }
        pin ("A") {
            direction : "input";
        }
        pin ("B") {
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A) | (!B)";
        }
    }
    cell ("case_nand2_swapped") {
        leakage_power () {
            value : 0.0004000000;
            when : "!A&B";
        }
        leakage_power () {
            value : 0.0000250000;
            when : "!A&!B";
        }
        leakage_power () {
            value : 0.0080000000;
            when : "A&B";
        }
        leakage_power () {
            value : 0.0002500000;
            when : "A&!B";
        }
        pin ("B") {
            direction : "input";
        }
        pin ("A") {
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A) | (!B)";
        }
    }
    cell ("case_inv_output_against_function") {
        leakage_power () {
            value : 0.0004000000;
            when : "A&Y";
        }
        leakage_power () {
            value : 0.0002500000;
            when : "!A&!Y";
        }
        pin ("A") {
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "!A";
        }
    }
}
