// weapex_logic, its 100 kHz clock, its inputs and the sequencer's output names, shared by both testbenches

    localparam int HALF_PERIOD = 5000;
    localparam int DRIVE_DELAY = 2000;
    localparam int SAMPLE_DELAY = 7000;
    localparam int MAX_DETAILS = 20;

    logic clk = 1'b0;
    logic rst_n = 1'b1;
    logic test = 1'b0;
    logic clr = 1'b0;
    logic adapt = 1'b0;
    logic above = 1'b0;
    logic arst, clrd, tstep, selp, selt, ready, track;
    logic [7:0] code_d, code_t;
    logic comparator_clock;

    weapex_logic dut (.clk, .rst_n, .test, .clr, .adapt, .above, .arst, .clrd, .tstep,
                      .selp, .selt, .ready, .track, .code_d, .code_t,
                      .comparator_clock);

    initial forever begin
        #HALF_PERIOD clk = 1'b1;
        #HALF_PERIOD clk = 1'b0;
    end

    // index i names bit 5 - i of {arst, clrd, tstep, selp, selt, ready}
    function automatic string output_name(input int index);
        case (index)
            0:       return "arst";
            1:       return "clrd";
            2:       return "tstep";
            3:       return "selp";
            4:       return "selt";
            default: return "ready";
        endcase
    endfunction
