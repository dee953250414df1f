#include "characterise/deck_writer.h"

#include <cstdio>
#include <sstream>

#include "logic.h"

namespace sumplace {
namespace {

constexpr double kStartNs = 1;
// The largest time step; the error control sets the steps on every edge.
constexpr double kMaxStepNs = 1;
constexpr double kNs = 1e-9;

std::string number(double value) {
  char buffer[40];
  std::snprintf(buffer, sizeof buffer, "%.6g", value);
  return buffer;
}

// The times of one run: the input's edge starts at kStartNs, and the run
// stops one window after the edge ends.
struct Timing {
  double ramp, t1, stop;
};

Timing timingOf(double slewNs, double windowNs) {
  Timing t;
  t.ramp = slewNs / 0.6;
  t.t1 = kStartNs;
  t.stop = t.t1 + t.ramp + windowNs;
  return t;
}

class DeckWriter {
 public:
  DeckWriter(const DeckCell& cell, const Corner& corner, const std::vector<ArcPlan>& arcs, const DeckStage& stage)
      : cell_(cell), corner_(corner), arcs_(arcs), stage_(stage), vdd_(corner.vdd) {}

  std::string write(const std::string& kitModels) {
    preamble(kitModels);
    for (size_t k = 0; k < stage_.transients.size(); ++k) transient(static_cast<int>(k));
    if (stage_.leakage) {
      for (const auto& output : cell_.threeState) outputCharge(output);
      leakageStates();
    }
    d_ << "quit\n.endc\n.end\n";
    return d_.str();
  }

 private:
  // Circuit and sources

  void preamble(const std::string& kitModels) {
    d_ << "* sumplace characterise: " << cell_.name << " at " << corner_.name << "\n";
    d_ << ".lib \"" << kitModels << "\" " << corner_.process << "\n";
    d_ << ".temp " << number(corner_.temperature) << "\n";
    d_ << ".include \"" << cell_.netlist << "\"\n";
    d_ << "xdut";
    for (const auto& port : cell_.ports) d_ << " " << port;
    d_ << " " << cell_.name << "\n";
    d_ << "vpower " << cell_.power << " 0 " << number(vdd_) << "\n";
    d_ << "vnwell " << cell_.nwell << " 0 " << number(vdd_) << "\n";
    d_ << "vground " << cell_.ground << " 0 0\n";
    d_ << "vpwell " << cell_.pwell << " 0 0\n";
    for (const auto& input : cell_.inputs) d_ << "v_" << input << " " << input << " 0 pwl(0 0 1 0)\n";
    // Each output has its load, a pull-down for a disable arc, and a conductance
    // of v(hold) siemens that holds it at ground until an enable arc begins or
    // while it is off, and is exactly zero otherwise.
    for (const auto& output : cell_.outputs) {
      d_ << "cload_" << output << " " << output << " 0 1e-18\n";
      d_ << "rpull_" << output << " " << output << " 0 1e18\n";
      d_ << "bhold_" << output << " " << output << " 0 i=v(hold_" << output << ")*v(" << output << ")\n";
      d_ << "vhold_" << output << " hold_" << output << " 0 pwl(0 0 1 0)\n";
    }
    for (const auto& output : cell_.threeState) {
      d_ << "vdrive_" << output << " drive_" << output << " 0 pwl(0 0 1 0)\n";
      d_ << "rdrive_" << output << " drive_" << output << " " << output << " 1e18\n";
    }
    d_ << ".option noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 abstol=1e-10\n";
    d_ << ".control\nset num_threads=1\n";
    saved();
  }

  // Only the vectors that the measures read are kept.
  void saved() {
    d_ << "save i(vpower) i(vnwell)";
    for (const auto& input : cell_.inputs) d_ << " v(" << input << ") i(v_" << input << ")";
    for (const auto& output : cell_.outputs) d_ << " v(" << output << ")";
    for (const auto& output : cell_.threeState) d_ << " i(vdrive_" << output << ")";
    d_ << "\n";
  }

  void holdAll(const std::string& holdPwl, const std::string& load) {
    for (const auto& output : cell_.outputs) {
      d_ << "alter cload_" << output << " = " << load << "\n";
      d_ << "alter rpull_" << output << " = 1e18\n";
      d_ << "alter @vhold_" << output << "[pwl] = [ " << holdPwl << " ]\n";
    }
  }

  void steadyInputs(const std::map<std::string, bool>& state) {
    for (const auto& input : cell_.inputs) {
      double level = state.at(input) ? vdd_ : 0;
      d_ << "alter @v_" << input << "[pwl] = [ 0 " << number(level) << " 1 " << number(level) << " ]\n";
    }
  }

  // One transient

  // A combinational arc's input makes the edge that gives the output's rise,
  // or with `fall` the one that gives its fall. A three-state arc's input
  // starts where the output is off for an enable arc and on for a disable arc.
  void stimulus(const Transient& tr, const ArcPlan& arc, const Timing& t, bool fall) {
    const bool startsHigh = arc.positive == fall;
    const double v0 = startsHigh ? vdd_ : 0, v1 = startsHigh ? 0 : vdd_;
    for (const auto& input : cell_.inputs) {
      d_ << "alter @v_" << input << "[pwl] = [ ";
      if (input == arc.input) {
        d_ << "0 " << number(v0) << " " << number(t.t1 * kNs) << " " << number(v0) << " " << number((t.t1 + t.ramp) * kNs) << " " << number(v1);
      } else {
        double level = tr.side.at(input) ? vdd_ : 0;
        d_ << "0 " << number(level) << " 1 " << number(level);
      }
      d_ << " ]\n";
    }
    // Every output takes the grid's load, as the arcs check loads them.
    for (const auto& output : cell_.outputs) {
      const bool measured = output == arc.output;
      d_ << "alter cload_" << output << " = " << number(gridLoads()[tr.load] * 1e-12) << "\n";
      d_ << "alter rpull_" << output << " = " << (arc.type == "three_state_disable" && measured ? number(kDisablePullOhms) : "1e18") << "\n";
      d_ << "alter @vhold_" << output << "[pwl] = [ 0 ";
      if (arc.type == "three_state_enable" && measured)
        d_ << "1 " << number((t.t1 - 0.2) * kNs) << " 1 " << number((t.t1 - 0.1) * kNs) << " 0";
      else
        d_ << "0 1 0";
      d_ << " ]\n";
    }
  }

  void edgeMeasures(const std::string& out, const std::string& tag, bool rising, double from) {
    const std::string sense = rising ? "rise" : "fall";
    const std::string td = " " + sense + "=1 td=" + number(from * kNs) + "\n";
    d_ << "meas tran " << tag << "50 when v(" << out << ")=" << number(vdd_ / 2) << td;
    d_ << "meas tran " << tag << "lo when v(" << out << ")=" << number(0.2 * vdd_) << td;
    d_ << "meas tran " << tag << "hi when v(" << out << ")=" << number(0.8 * vdd_) << td;
  }

  // Energy of an edge: the supply charge from the input's edge until ten times
  // the edge's delay and slew have passed, within its window, the supply
  // current at that time, and the energy that the rising outputs' loads took
  // over the same time.
  void energyMeasures(const std::string& tag, double from, double to, double load) {
    const std::string e = "e" + tag, q = "q" + tag, l = "l" + tag, s = "s" + tag, end = tag + "end";
    d_ << "let " << e << " = 10 * ((" << tag << "50 - " << number(from * kNs) << ") + abs(" << tag << "hi - " << tag << "lo))\n";
    // Stops a little short of the edge's window, so the last point lies inside the run.
    const double limit = 0.999 * (to - from) * kNs;
    d_ << "if " << e << " > " << number(limit) << "\n  let " << e << " = " << number(limit) << "\nend\n";
    d_ << "let " << end << " = " << number(from * kNs) << " + " << e << "\n";
    d_ << "meas tran " << q << "p integ i(vpower) from=" << number(from * kNs) << " to=$&" << end << "\n";
    d_ << "meas tran " << q << "n integ i(vnwell) from=" << number(from * kNs) << " to=$&" << end << "\n";
    d_ << "let " << q << " = " << q << "p + " << q << "n\n";
    d_ << "meas tran " << s << "p find i(vpower) at=$&" << end << "\n";
    d_ << "meas tran " << s << "n find i(vnwell) at=$&" << end << "\n";
    d_ << "let " << s << " = " << s << "p + " << s << "n\n";
    d_ << "let " << l << " = 0\n";
    for (const auto& output : cell_.outputs) {
      const std::string before = tag + "_" + output + "0", after = tag + "_" + output + "1";
      d_ << "meas tran " << before << " find v(" << output << ") at=" << number(from * kNs) << "\n";
      d_ << "meas tran " << after << " find v(" << output << ") at=$&" << end << "\n";
      // C vdd dV over a rise, nothing over a fall: (x + |x|) / 2 keeps the rise.
      const std::string rise = after + " - " + before;
      d_ << "let " << l << " = " << l << " + " << number(load * vdd_) << " * ((" << rise << ") + abs(" << rise << ")) / 2\n";
    }
  }

  void noEdge(const std::string& tag) {
    for (const char* suffix : {"50", "lo", "hi"}) d_ << "let " << tag << suffix << " = 0\n";
    for (const char* prefix : {"q", "e", "s", "l"}) d_ << "let " << prefix << tag << " = 0\n";
  }

  void inputCharge(const std::string& input, const std::string& name, double from, double to) {
    d_ << "meas tran " << name << " integ i(v_" << input << ") from=" << number(from * kNs) << " to=" << number(to * kNs) << "\n";
  }

  // A three-state arc has one edge: the output moves to the driven level, or
  // leaves it through the pull resistor.
  void oneEdgeMeasures(const ArcPlan& arc, const Timing& t, double load) {
    const bool rising = timesOutputRise(arc);
    const std::string tag = rising ? "a" : "b";
    edgeMeasures(arc.output, tag, rising, t.t1);
    energyMeasures(tag, t.t1, t.stop, load);
    noEdge(rising ? "b" : "a");
    d_ << "let tin2 = tin1\n";
    inputCharge(arc.input, rising ? "ca" : "cb", t.t1, t.stop);
    d_ << "let " << (rising ? "cb" : "ca") << " = 0\n";
  }

  // Edge a is the output's rise, edge b its fall. Returns the names of the
  // edge's measures.
  std::vector<std::string> combinationalEdge(const ArcPlan& arc, const Timing& t, double load, bool fall) {
    const std::string tag = fall ? "b" : "a", input = fall ? "tin2" : "tin1";
    d_ << "meas tran " << input << " when v(" << arc.input << ")=" << number(vdd_ / 2) << " " << (arc.positive == fall ? "fall" : "rise") << "=1\n";
    edgeMeasures(arc.output, tag, !fall, t.t1);
    energyMeasures(tag, t.t1, t.stop, load);
    inputCharge(arc.input, "c" + tag, t.t1, t.stop);
    return {input, tag + "50", tag + "lo", tag + "hi", "q" + tag, "e" + tag, "s" + tag, "l" + tag, "c" + tag};
  }

  void run(const Timing& t) {
    d_ << "tran " << number(0.005 * kNs) << " " << number(t.stop * kNs) << " 0 " << number(kMaxStepNs * kNs) << "\n";
  }

  void echo(int k, const std::vector<std::string>& names) {
    for (const auto& name : names) d_ << "echo \"sumplace " << k << " " << name << " $&" << name << "\"\n";
    d_ << "destroy all\n";
  }

  // Each edge of a combinational arc runs on its own from the operating point
  // at its input's starting level, as the arcs check runs it. A fall that
  // followed the rise would start where the rise left SS16T's coutb, which a
  // PMOS pass device pulls low only slowly, well above its level at the
  // operating point.
  void transient(int k) {
    const Transient& tr = stage_.transients[k];
    const ArcPlan& arc = arcs_[tr.arc];
    const Timing t = timingOf(gridSlews()[tr.slew], stage_.windowsNs.at(tr.load));
    const double load = gridLoads()[tr.load] * 1e-12;
    d_ << "echo \"sumplace " << k << " begin\"\n";
    if (arc.type != "combinational") {
      stimulus(tr, arc, t, false);
      run(t);
      d_ << "meas tran tin1 when v(" << arc.input << ")=" << number(vdd_ / 2) << " " << (arc.positive ? "rise" : "fall") << "=1\n";
      oneEdgeMeasures(arc, t, load);
      echo(k, measureNames());
      return;
    }
    for (bool fall : {false, true}) {
      stimulus(tr, arc, t, fall);
      run(t);
      echo(k, combinationalEdge(arc, t, load, fall));
    }
  }

  // Deck end

  // The charge a ramp on a three-state output draws while the output is off.
  void outputCharge(const std::string& output) {
    std::map<std::string, bool> off;
    for (const auto& state : everyState(cell_.inputs))
      if (Expression::parse(cell_.functions.at(output)).evaluate(state) == Expression::Value::Floating) {
        off = state;
        break;
      }
    steadyInputs(off);
    holdAll("0 0 1 0", "1e-18");
    d_ << "alter rdrive_" << output << " = 1\n";
    d_ << "alter @vdrive_" << output << "[pwl] = [ 0 0 1e-09 0 1.1e-09 " << number(vdd_) << " 2e-08 " << number(vdd_) << " 2.01e-08 0 ]\n";
    d_ << "tran 5e-12 4e-08 0 2e-10\n";
    d_ << "meas tran capr integ i(vdrive_" << output << ") from=1e-09 to=2e-08\n";
    d_ << "meas tran capf integ i(vdrive_" << output << ") from=2e-08 to=4e-08\n";
    d_ << "echo \"sumplace cap " << output << " rise $&capr\"\n";
    d_ << "echo \"sumplace cap " << output << " fall $&capf\"\n";
    d_ << "alter rdrive_" << output << " = 1e18\n";
    d_ << "alter @vdrive_" << output << "[pwl] = [ 0 0 1 0 ]\n";
    d_ << "destroy all\n";
  }

  // Leakage runs at a gmin of 1e-15 S: the default 1e-12 S across each
  // reverse-biased junction passes about as much as a switched-off hvt device
  // leaks. An output that is off is held at ground, where a gated load would
  // pull it.
  void leakageStates() {
    d_ << "option gmin=1e-15\n";
    auto states = everyState(cell_.inputs);
    for (size_t s = 0; s < states.size(); ++s) {
      steadyInputs(states[s]);
      for (const auto& output : cell_.outputs) {
        bool off = Expression::parse(cell_.functions.at(output)).evaluate(states[s]) == Expression::Value::Floating;
        d_ << "alter cload_" << output << " = 1e-18\n";
        d_ << "alter rpull_" << output << " = 1e18\n";
        d_ << "alter @vhold_" << output << "[pwl] = [ 0 " << (off ? "1 1 1" : "0 1 0") << " ]\n";
      }
      d_ << "op\n";
      d_ << "let leak = -" << number(vdd_) << " * (i(vpower) + i(vnwell))\n";
      d_ << "echo \"sumplace leak " << s << " $&leak\"\n";
      d_ << "destroy all\n";
    }
  }

  const DeckCell& cell_;
  const Corner& corner_;
  const std::vector<ArcPlan>& arcs_;
  const DeckStage& stage_;
  const double vdd_;
  std::ostringstream d_;
};

}  // namespace

std::string writeDeck(const DeckCell& cell, const Corner& corner, const std::vector<ArcPlan>& arcs, const DeckStage& stage,
                      const std::string& kitModels) {
  return DeckWriter(cell, corner, arcs, stage).write(kitModels);
}

}  // namespace sumplace
