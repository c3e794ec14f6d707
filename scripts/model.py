#!/usr/bin/env python3
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))

import gen_benches as macro  # noqa: E402
from revmeas import model as meas  # noqa: E402
from revmeas.runfolder import RunFolder  # noqa: E402

SPICE_MINUTES = 20
RTL = [ROOT / "model" / "revtencell_model.sv", ROOT / "rtl" / "revtencell_seq.sv"]


class Run(RunFolder):
    def __init__(self):
        super().__init__(meas.ModelBenchError)

    def spice(self, name, title, body, names):
        """Write NAME.sp, run it on one thread, return its printed measures."""
        deck = [f"* {title}", f".include {self.header}", f".include {self.netlist}", *body]
        log, text = self.ngspice(name, deck, SPICE_MINUTES)
        try:
            meas.check_log(text)
            return meas.printed(text, names)
        except meas.ModelBenchError as err:
            raise meas.ModelBenchError(f"{name}: {err} (see {log})") from None

    def icarus(self, name, bench, params, names):
        """Compile the model with the corner's parameters and run one of its testbenches."""
        top = bench.stem
        lines = [f"module corner_{name};"]
        lines += [f"  defparam {top}.dut.{key} = {value:.6g};" for key, value in params.items()]
        lines += ["endmodule"]
        defs = self.dir / f"{name}_params.sv"
        defs.write_text("\n".join(lines) + "\n")
        image = self.dir / f"{name}.vvp"
        subprocess.run(["iverilog", "-g2012", "-o", str(image), str(bench), *map(str, RTL), str(defs)],
                       check=True, cwd=self.dir)
        done = subprocess.run(["vvp", "-n", str(image)], cwd=self.dir, capture_output=True, text=True,
                              timeout=600)
        (self.dir / f"{name}.log").write_text(done.stdout + done.stderr)
        if done.returncode != 0:
            raise meas.ModelBenchError(f"{name}: vvp exit {done.returncode}")
        return meas.printed(done.stdout, names)


# ---- BLOCK DECKS ----------------------------------------------------------------------------------

ARRAY_PORTS = (["VDD", "VSS"] + [f"{kind}{i}" for kind in ("BL", "BLB", "WL", "PD", "CSL", "VSSL", "VSSR")
                                  for i in range(16)])


def array_line(net):
    return macro.wrap("xarr " + " ".join(net(port) for port in ARRAY_PORTS) + " array")


def checkerboard_ic(prefix, word=None):
    """.ic of every storage node of the extracted array on the checkerboard, with word (row, col, bits)."""
    state = [[macro.checkerboard(r, p) for p in range(16)] for r in range(16)]
    if word:
        row, col, bits = word
        for b, v in macro.word_bits(bits).items():
            state[row][macro.column(b, col)] = v
    parts = [f"v({prefix}xr{r}c{p}_l)={'{vdd}' if state[r][p] else '0'} "
             f"v({prefix}xr{r}c{p}_h)={'0' if state[r][p] else '{vdd}'}" for r in range(16) for p in range(16)]
    return [".ic " + " ".join(parts[i:i + 4]) for i in range(0, len(parts), 4)]


def column_body():
    """Row driver with the extracted row as its load, and a read of 1 from cell (0, 3) through bit
    slice 0. The read stack returns through VSSL3, where the ammeter Vread sits. WL stays up for
    10 ns, long enough for the stack to leave saturation."""
    def net(port):
        kind, index = port.rstrip("0123456789"), port[len(port.rstrip("0123456789")):]
        if not index:
            return {"VDD": "vdd", "VSS": "0"}[kind]
        i = int(index)
        if kind in ("BL", "BLB"):
            return f"{kind.lower()}{i}" if i < 4 else "vdd"
        if kind == "WL":
            return f"wl{i}"
        if kind == "PD":
            return "vdd"
        if kind == "VSSL" and i == 3:
            return "vssl3a"
        return f"{kind.lower()}{i}" if i < 4 else "0"

    body = [".include " + str(ROOT / "spice" / "bitslice.spice"),
            "Vsup vdd 0 {vdd}", "Vio vio 0 {vdd}",
            *array_line(net),
            "* BIT SLICE 0, COLUMN 3 SELECTED",
            *macro.wrap("xb0 bl0 bl1 bl2 bl3 blb0 blb1 blb2 blb3 csl0 csl1 csl2 csl3 vssl0 vssl1 vssl2 vssl3 "
                        "vssr0 vssr1 vssr2 vssr3 s0 s1 s2 s3 s0_n s1_n s2_n s3_n d0 q0 pch_n ae csle sae "
                        "vdd 0 0 bitslice"),
            "Vread vssl3a vssl3 0",
            "xql qb0 q0 vio 0 sg13g2_inv_1"]
    for c in range(4):
        body += [f"Vs{c} s{c} 0 {'{vdd}' if c == 3 else '0'}", f"Vs{c}n s{c}_n 0 {'0' if c == 3 else '{vdd}'}"]
    body += ["Vd d0 0 0", "Vae ae 0 0", "Vcsle csle 0 0", "Vsae sae 0 0",
             "* ROW DRIVERS",
             "* Row 0 is selected; the other 15 drivers load WLE as in the row decoder.",
             "Vpch s_pch 0 pwl(0 0 2n 0 2.1n {vdd})",
             "xbp pch_n s_pch vio 0 sg13g2_buf_8",
             "Vwle s_wle 0 pwl(0 0 3n 0 3.1n {vdd})",
             "xbw wle s_wle vio 0 sg13g2_buf_4",
             "Vpa pa 0 {vdd}", "Vpb pb 0 {vdd}",
             "xr0 pa pb wle wl0 pd0 vdd 0 rowdrv",
             *(f"xr{r} pa 0 wle wl{r} pd{r} vdd 0 rowdrv" for r in range(1, 16)),
             "* SPLIT AND LOW LINE",
             "Bsplit split 0 V=v(xb0.dl)-v(xb0.dlb)",
             "Blow low 0 V=v(xb0.dlb)",
             ".ic v(xb0.xs.qb)={vdd} v(q0)=0",
             *checkerboard_ic("xarr.", (0, 3, "1111")),
             ".options klu",
             ".tran 5p 13n 0 25p",
             ".meas tran twl TRIG v(wle) VAL='0.5*vdd' RISE=1 TARG v(wl0) VAL='0.5*vdd' RISE=1",
             ".meas tran tedge TRIG v(wl0) VAL='0.1*vdd' RISE=1 TARG v(wl0) VAL='0.9*vdd' RISE=1",
             ".meas tran t_wl_ns PARAM='1e9*twl'",
             ".meas tran t_wl_edge_ns PARAM='1e9*tedge'",
             ".control", "set num_threads=1", "run",
             "linearize v(wl0) v(split) v(low) i(vread)",
             "set wr_singlescale", "set wr_vecnames",
             "wrdata column.dat v(wl0) v(split) v(low) i(vread)",
             "quit", ".endc", ".end"]
    return body


def sense_body(split):
    """The sense amplifier behind the real column mux, strobed as in a read, with the model's own
    split: A (DL low, Q starts at 1 and must fall), B (DLB low, Q rises) and C (DL low, Q falls)."""
    low = f"{{vdd-{split:.4f}}}"
    return [
        "Vdd vdd 0 {vdd}", "Vdrv vddd 0 {vdd}",
        f"Vsdl sdl 0 pwl(0 {{vdd}} 1n {{vdd}} 1.5n {low} 8.5n {low} 8.7n {{vdd}} "
        f"21n {{vdd}} 21.5n {low} 28.5n {low} 28.7n {{vdd}})",
        f"Vsdlb sdlb 0 pwl(0 {{vdd}} 11n {{vdd}} 11.5n {low} 18.5n {low} 18.7n {{vdd}})",
        "Rsbl sdl bl 5k", "Cbl bl 0 25f", "Rsblb sdlb blb 5k", "Cblb blb 0 25f",
        "xmux bl vdd vdd vdd blb vdd vdd vdd vdd 0 0 0 0 vdd vdd vdd dl dlb vdd 0 colmux",
        "Cdl dl 0 8f", "Cdlb dlb 0 8f",
        "Vsae saein 0 pwl(0 0 3n 0 3.15n {vdd} 8n {vdd} 8.15n 0 13n 0 13.15n {vdd} 18n {vdd} 18.15n 0 "
        "23n 0 23.15n {vdd} 28n {vdd} 28.15n 0)",
        "xbsae sae saein vddd 0 sg13g2_buf_4", "Csae sae 0 18.4f",
        "xdut dl dlb sae q vdd 0 0 sa",
        # the macro's SAE line: the other three slices' amplifiers and the slice wire estimates
        "Vother dlo 0 {vdd-0.05}",
        "xo1 vdd dlo sae qo1 vdd 0 0 sa", "xo2 vdd dlo sae qo2 vdd 0 0 sa", "xo3 vdd dlo sae qo3 vdd 0 0 sa",
        "xload qn q vddd 0 sg13g2_inv_1", "Cq q 0 3f",
        ".ic v(xdut.qb)=0 v(q)={vdd}",
        ".options klu",
        ".tran 5p 31n 0 25p",
        ".meas tran tb TRIG v(sae) VAL='0.5*vdd' RISE=2 TARG v(q) VAL='0.5*vdd' RISE=1 TD=10n",
        ".meas tran tc TRIG v(sae) VAL='0.5*vdd' RISE=3 TARG v(q) VAL='0.5*vdd' FALL=1 TD=20n",
        ".meas tran qa find v(q) at=12.9n",
        ".meas tran qb find v(q) at=22.9n",
        ".meas tran qc find v(q) at=30.9n",
        ".meas tran q_wrong PARAM='(qa>0.2*vdd)+(qb<0.8*vdd)+(qc>0.2*vdd)'",
        ".meas tran t_sa_ns PARAM='1e9*max(tb,tc)'",
        ".control", "set num_threads=1", "run", "quit", ".endc", ".end"]


def write_body():
    """One cell's write through the write driver, column mux and column driver (schematic column
    of 16 cells, as the write driver's block bench): 1 at 10 ns, 0 at 50 ns, WL and CSL high for
    one slot with AE a slot either side."""
    body = ["Vdd vdd 0 {vdd}", "Vdrv vddd 0 {vdd}",
            "Vpch pchin 0 pwl(0 0 5n 0 5.15n {vdd} 20n {vdd} 20.15n 0 45n 0 45.15n {vdd} 60n {vdd} 60.15n 0)",
            "Vae aein 0 pwl(0 0 5n 0 5.15n {vdd} 20n {vdd} 20.15n 0 45n 0 45.15n {vdd} 60n {vdd} 60.15n 0)",
            "Vwl wlin 0 pwl(0 0 10n 0 10.15n {vdd} 15n {vdd} 15.15n 0 50n 0 50.15n {vdd} 55n {vdd} 55.15n 0)",
            "Vcs csin 0 pwl(0 0 10n 0 10.15n {vdd} 15n {vdd} 15.15n 0 50n 0 50.15n {vdd} 55n {vdd} 55.15n 0)",
            "Vd din 0 pwl(0 {vdd} 40n {vdd} 40.15n 0)",
            "xbpch pch_n pchin vddd 0 sg13g2_buf_4",
            "xbae ae aein vddd 0 sg13g2_buf_2",
            "xbcs csle csin vddd 0 sg13g2_buf_2",
            "xbwl wl0 wlin vddd 0 sg13g2_buf_4",
            "xbd d din vddd 0 sg13g2_buf_2",
            "xs0 s0 vddd vddd 0 sg13g2_buf_2", "xs0n s0_n s0 vddd 0 sg13g2_inv_1",
            "xs1 s1 0 vddd 0 sg13g2_buf_2", "xs1n s1_n s1 vddd 0 sg13g2_inv_1",
            "xdut d ae pch_n dl dlb vdd 0 0 wrdrv",
            "xmux bl0 bl1 bl2 bl3 blb0 blb1 blb2 blb3 s0 s1 s1 s1 s0_n s1_n s1_n s1_n dl dlb vdd 0 colmux",
            "cdl dl 0 10f", "cdlb dlb 0 10f",
            *(f"xp{c} bl{c} blb{c} pch_n vdd colpre" for c in range(4)),
            "xcd s0 d ae csle csl0 vssl0 vssr0 vdd 0 0 coldrv",
            "xc0 bl0 blb0 wl0 csl0 vssl0 vssr0 vt0 vdd 0 bitcell",
            *(f"xc{r} bl0 blb0 0 csl0 vssl0 vssr0 vt1 vdd 0 bitcell" for r in range(1, 16)),
            "xt0 vt0 vdd 0 rowtail", "xt1 vt1 vdd 0 rowtail",
            "cwbl0 bl0 0 10f", "cwblb0 blb0 0 10f",
            *(f"cwbl{c} bl{c} 0 25f\ncwblb{c} blb{c} 0 25f" for c in range(1, 4)),
            "cwl wl0 0 40f", "ccsl csl0 0 10f", "cl0 vssl0 0 10f", "cr0 vssr0 0 10f",
            ".ic " + " ".join(f"v(xc{r}.l)=0" for r in range(16)),
            ".options klu",
            ".tran 5p 62n 0 25p",
            ".meas tran twl1 WHEN v(wl0)='0.5*vdd' RISE=1",
            ".meas tran twl2 WHEN v(wl0)='0.5*vdd' RISE=2",
            ".meas tran tcs1 WHEN v(csl0)='0.5*vdd' RISE=1",
            ".meas tran tcs2 WHEN v(csl0)='0.5*vdd' RISE=2",
            ".meas tran tce1 WHEN v(csle)='0.5*vdd' RISE=1",
            ".meas tran tl WHEN v(xc0.l)='0.9*vdd' RISE=1",
            ".meas tran th WHEN v(xc0.h)='0.9*vdd' RISE=1",
            ".meas tran t_write_ns PARAM='1e9*max(tl-max(twl1,tcs1),th-max(twl2,tcs2))'",
            ".meas tran t_csl_ns PARAM='1e9*(tcs1-tce1)'",
            ".control", "set num_threads=1", "run", "quit", ".endc", ".end"]
    return [line for item in body for line in item.split("\n")]


# ---- THE EXTRACTED MACRO'S READ -------------------------------------------------------------------

def nested(op, terms):
    out = terms[0]
    for term in terms[1:]:
        out = f"{op}({out},{term})"
    return out


def macro_body():
    """The whole macro as benches/read.sp types it (complement read, timed read-1 of (0, 3), timed
    read-0 of (15, 3)), with the split's 50 mV crossing at every bit's DL/DLB."""
    state = macro.map_with({(15, 3): "0000", (0, 3): "1111"})
    accesses = [("read", 15, 3, None), ("read", 0, 3, None), ("read", 15, 3, None)]
    t_end = macro.T0 + len(accesses) * macro.ACCESS
    body = [".include " + str(ROOT / "spice" / "revtencell.spice"),
            "Vsup vdd 0 {vdd}",
            "Vio vio 0 {vdd}",
            "xdut vdd 0 " + " ".join(n.lower() for n in macro.PORT_ORDER) + " revtencell",
            *(f"xql{b} qb{b} q{b} vio 0 sg13g2_inv_1" for b in range(4))]
    body += macro.drivers(macro.waveforms(accesses, t_end))
    body += [line for line in macro.initial_conditions(state) if not line.startswith("* ")]
    body.append("* SPLIT AT EACH BIT, SIGNED BY THE DATA OF THE READ")
    for b in range(4):
        body.append(f"Bsp{b} sp{b} 0 V=v(xdut.xb{b}.dl)-v(xdut.xb{b}.dlb)")
    access_terms, split_terms, t50_terms = [], [], []
    for k, row, sign, edge in ((1, 0, 1, "RISE"), (2, 15, -1, "FALL")):
        t0 = macro.meas_ns(macro.T0 + k * macro.ACCESS)
        wl = f"v(xdut.wl{row})"
        for b in range(4):
            body += [f".meas tran ta{k}{b} TRIG {wl} VAL='0.5*vdd' RISE=1 TD={t0} "
                     f"TARG v(q{b}) VAL='0.5*vdd' {edge}=1 TD={t0}",
                     f".meas tran sp{k}{b} FIND v(sp{b}) WHEN v(sae)='0.5*vdd' RISE=1 TD={t0}",
                     f".meas tran t5{k}{b} TRIG {wl} VAL='0.5*vdd' RISE=1 TD={t0} "
                     f"TARG v(sp{b}) VAL={0.05 * sign} {edge}=1 TD={t0}"]
            access_terms.append(f"ta{k}{b}")
            split_terms.append(f"{'' if sign > 0 else '-'}sp{k}{b}")
            t50_terms.append(f"t5{k}{b}")
    body += [f".meas tran macro_access_ns PARAM='1e9*{nested('max', access_terms)}'",
             f".meas tran macro_split_mv PARAM='1e3*{nested('min', split_terms)}'",
             f".meas tran macro_t50_ns PARAM='1e9*{nested('max', t50_terms)}'",
             ".options klu",
             f".tran 5n {t_end * 1e9:g}n 0 0.2n",
             ".control", "set num_threads=1", "run", "quit", ".endc", ".end"]
    return body


# ---- THE BENCH ------------------------------------------------------------------------------------

def main():
    run = Run()
    figures = {}

    # blocks
    row = run.spice("column", "RevTenCell model block: row driver and one extracted column's read",
                    column_body(), ["t_wl_ns", "t_wl_edge_ns"])
    # the model's SAE rises a slot after WLE, so SLOT - T_WL after WL 50%
    column = meas.column_figures(meas.read_columns(run.dir / "column.dat"), run.vdd,
                                 macro.SLOT * 1e9 - row["t_wl_ns"])
    write = run.spice("write", "RevTenCell model block: one cell's write", write_body(),
                      ["t_write_ns", "t_csl_ns"])
    params = {"VDD": run.vdd, "T_WL": row["t_wl_ns"], "T_ON": column["t_on_ns"],
              "I_READ": column["i_read_ua"], "C_BL": column["c_bl_ff"], "V_KNEE": column["v_knee_v"],
              "I_EARLY": column["i_early_ua"], "C_EARLY": column["c_early_ff"],
              "T_CSL": write["t_csl_ns"], "T_WRITE": write["t_write_ns"]}

    # the sense amplifier at the model's own split
    names = ["model_access_ns", "model_split_mv", "model_t50_ns"]
    first = run.icarus("split", ROOT / "model" / "read_tb.sv", params, names)
    sense = run.spice("sense", "RevTenCell model block: sense amplifier at the model's split",
                      sense_body(first["model_split_mv"] / 1e3), ["t_sa_ns", "q_wrong"])
    if sense["q_wrong"] != 0:
        raise meas.ModelBenchError(f"sense: {sense['q_wrong']:g} wrong Q values at the model's split")
    params["T_SA"] = sense["t_sa_ns"]

    # the model, then the macro
    model = run.icarus("read", ROOT / "model" / "read_tb.sv", params, names)
    march = run.icarus("march", ROOT / "model" / "march_tb.sv", params, ["march_errors", "march_reads"])
    extracted = run.spice("macro", "RevTenCell model bench: the extracted macro's read", macro_body(),
                          ["macro_access_ns", "macro_split_mv", "macro_t50_ns"])

    figures["access_error_pct"] = meas.error_pct(model["model_access_ns"], extracted["macro_access_ns"])
    figures["split_error_pct"] = meas.error_pct(model["model_split_mv"], extracted["macro_split_mv"])
    # the column run's own split at the model's sense instant against the macro's: the part of the split
    # error that the column run, not the model's equation, carries
    figures["column_split_error_pct"] = meas.error_pct(column["column_split_mv"], extracted["macro_split_mv"])
    figures["t50_error_pct"] = meas.error_pct(model["model_t50_ns"], extracted["macro_t50_ns"])
    figures["beyond_slot_error_pct"] = meas.beyond_slot_error_pct(model["model_access_ns"], extracted["macro_access_ns"],
                                                                  macro.SLOT * 1e9)
    figures["march_errors"] = march["march_errors"]
    figures["march_reads"] = march["march_reads"]
    figures.update(model)
    figures.update(extracted)
    figures.update({"t_wl_ns": params["T_WL"], "t_wl_edge_ns": row["t_wl_edge_ns"], "t_on_ns": params["T_ON"],
                    "i_read_ua": params["I_READ"], "c_bl_ff": params["C_BL"],
                    "i_early_ua": column["i_early_ua"], "c_early_ff": column["c_early_ff"],
                    "column_split_mv": column["column_split_mv"],
                    "v_knee_mv": 1e3 * params["V_KNEE"], "t_sa_ns": params["T_SA"],
                    "t_csl_ns": params["T_CSL"], "t_write_ns": params["T_WRITE"]})
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (meas.ModelBenchError, subprocess.SubprocessError, OSError) as err:
        print(f"model bench failed: {err}", file=sys.stderr)
        sys.exit(1)
