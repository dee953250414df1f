#include <gtest/gtest.h>

#include <cstdlib>
#include <functional>

#include "netlist.h"
#include "reports.h"
#include "rules.h"
#include "smt.h"
#include "support.h"
#include "template.h"
#include "toml.h"

namespace sumplace {
namespace {

using test::lineOf;
using test::sourcePath;

std::string casePath(const std::string& name) { return sourcePath("tests/cases/readers/" + name); }

// "FILE:LINE: " of the first line of a case file that holds `needle`.
std::string at(const std::string& name, const std::string& needle) {
  int line = lineOf(readFile(casePath(name)), needle);
  EXPECT_GT(line, 0) << "'" << needle << "' is not in " << name;
  return casePath(name) + ":" + std::to_string(line) + ": ";
}

std::string failure(const std::function<void()>& read) { return test::errorOf(read); }

void expectFailure(const std::string& why, const std::string& where, const std::string& words) {
  EXPECT_EQ(why.rfind(where, 0), 0u) << why;
  EXPECT_NE(why.find(words), std::string::npos) << why;
}

std::string cellFailure(const std::string& name) {
  return failure([&] { readCellSpec(casePath(name)); });
}

Schematic inverter() { return readSchematic(sourcePath("tests/cases/sumplace__testinv_1/sumplace__testinv_1.spice")); }

// Runs the generator; the exit status and what it wrote to stderr.
struct Outcome {
  int status = 0;
  std::string errors;
};

Outcome sumplace(const std::string& arguments) {
  const auto* info = ::testing::UnitTest::GetInstance()->current_test_info();
  std::string dir = test::temporaryDirectory(std::string("readers_") + info->test_suite_name() + "_" + info->name());
  std::string command = std::string(SUMPLACE_BINARY) + " " + arguments + " > " + dir + "/out 2> " + dir + "/errors";
  Outcome run;
  run.status = std::system(command.c_str());
  run.errors = readFile(dir + "/errors");
  return run;
}

const std::string kProjectFiles =
    " --rules " + sourcePath("rules/sky130.toml") + " --solver-config " + sourcePath("generator/solver.toml");

// A cell folder of the test inverter with one of the case files as its cell.toml.
std::string inverterWith(const std::string& cellToml) {
  const auto* info = ::testing::UnitTest::GetInstance()->current_test_info();
  std::string dir = test::temporaryDirectory(std::string("readers_") + info->name()) + "/sumplace__testinv_1";
  writeFile(dir + "/sumplace__testinv_1.spice", readFile(sourcePath("tests/cases/sumplace__testinv_1/sumplace__testinv_1.spice")));
  writeFile(dir + "/cell.toml", readFile(casePath(cellToml)));
  return dir;
}

// The build may name the folder by a relative path, so only its end is compared.
std::string placeInCell(const std::string& dir, const std::string& needle) {
  return "sumplace__testinv_1/cell.toml:" + std::to_string(lineOf(readFile(dir + "/cell.toml"), needle)) + ": ";
}

// toml++ underneath

TEST(Toml, TablesComeInFileOrderWithTheirLines) {
  TomlDocument doc = TomlDocument::parse("[grid]\nstep = 0.005\n\n[rule.b]\nname = \"x\"\n[rule.a]\nname = \"y\"\n[sizing]\nlength = 0.15\n", "t.toml");
  EXPECT_EQ(doc.tables(), (std::vector<std::string>{"", "grid", "rule.b", "rule.a", "sizing"}));
  EXPECT_FALSE(doc.hasTable("rule"));
  EXPECT_EQ(doc.tableLine("rule.a"), 6);
  EXPECT_EQ(doc.table("rule.a").at("name").line, 7);
  EXPECT_EQ(tomlString(doc, "rule.a", "name"), "y");
  EXPECT_DOUBLE_EQ(tomlNumber(doc, "sizing", "length"), 0.15);
}

TEST(Toml, AParseErrorNamesFileAndLine) {
  std::string why = cellFailure("cell_garbled.toml");
  expectFailure(why, at("cell_garbled.toml", "drive 1"), "expected '='");
}

TEST(Toml, AnUnknownKeyNamesFileAndLine) {
  expectFailure(cellFailure("cell_unknown_key.toml"), at("cell_unknown_key.toml", "colour"), "unknown key 'colour' in [cell]");
}

TEST(Toml, AnUnknownTableNamesFileAndLine) {
  expectFailure(cellFailure("cell_unknown_table.toml"), at("cell_unknown_table.toml", "[functions]"), "unknown table [functions]");
}

TEST(Toml, AMissingTableNamesFileAndLine) {
  int last = lineOf(readFile(casePath("cell_no_pins.toml")), "Y = ");
  expectFailure(cellFailure("cell_no_pins.toml"), casePath("cell_no_pins.toml") + ":" + std::to_string(last) + ": ", "table [pins] is missing");
}

TEST(Toml, AQuotedKeyWithADotFails) {
  expectFailure(cellFailure("cell_quoted_key.toml"), at("cell_quoted_key.toml", "\"A.B\""), "not a plain key");
}

TEST(Toml, ADateFails) {
  expectFailure(cellFailure("cell_date.toml"), at("cell_date.toml", "drive = 1979"), "date or time");
}

TEST(Toml, ANumberThatIsNotFiniteFails) {
  const std::string file = "rules/sky130.toml";
  std::string text = test::replaced(readFile(sourcePath(file)), "minimum = 0.0561\nvalue = 0.0561", "minimum = nan\nvalue = 0.0561");
  std::string why = failure([&] { RuleTable::parse(text, file); });
  expectFailure(why, file + ":" + std::to_string(lineOf(text, "minimum = nan")) + ": ", "finite number");
}

// cell.toml

TEST(CellSpec, TheTestInverterReads) {
  CellSpec spec = readCellSpec(sourcePath("tests/cases/sumplace__testinv_1/cell.toml"));
  EXPECT_EQ(spec.drive, 1);
  EXPECT_EQ(spec.pins.size(), 6u);
  EXPECT_EQ(spec.pinLines.at("A"), 7);
  EXPECT_EQ(spec.functions.at("Y"), "!A");
}

TEST(CellSpec, DrivePastEitherEndFails) {
  expectFailure(cellFailure("cell_drive_zero.toml"), at("cell_drive_zero.toml", "drive ="), "drive 0 is outside 1 to 2147483647");
  expectFailure(cellFailure("cell_drive_over.toml"), at("cell_drive_over.toml", "drive ="), "drive 2147483648 is outside");
  expectFailure(cellFailure("cell_drive_float.toml"), at("cell_drive_float.toml", "drive ="), "whole number");
}

TEST(CellSpec, AFunctionOfAnUnknownPinFails) {
  expectFailure(cellFailure("cell_function_unknown_pin.toml"), at("cell_function_unknown_pin.toml", "Y = \"A ^ D\""), "D is not an input pin");
}

TEST(CellSpec, AFunctionOfAnOutputFails) {
  expectFailure(cellFailure("cell_function_output.toml"), at("cell_function_output.toml", "Y = \"!Y\""), "Y is not an input pin");
}

TEST(CellSpec, AGarbledFunctionFails) {
  expectFailure(cellFailure("cell_function_garbled.toml"), at("cell_function_garbled.toml", "Y = \"!("), "'(' is not closed");
  expectFailure(cellFailure("cell_function_operator.toml"), at("cell_function_operator.toml", "Y = \"A +"), "'+ A' is not understood");
  expectFailure(cellFailure("cell_function_select.toml"), at("cell_function_select.toml", "Y = \"A ?"), "a '?' has no ':'");
}

TEST(CellSpec, ASwitchNeedsAnOutputRailAndALoad) {
  expectFailure(cellFailure("cell_switch_rail_input.toml"), at("cell_switch_rail_input.toml", "rail ="), "the switch's rail 'A' is not an output pin");
  expectFailure(cellFailure("cell_switch_load_zero.toml"), at("cell_switch_load_zero.toml", "load_current_ua"), "'load_current_ua' must be positive");
}

TEST(CellSpec, OnlyTheThreeConstantsRead) {
  expectFailure(cellFailure("cell_function_unknown_constant.toml"), at("cell_function_unknown_constant.toml", "Y = \"A ?"), "'1'bx : 1'b1' is not understood");
  std::string text = readFile(test::sourcePath("tests/cases/readers/cell_function_unknown_constant.toml"));
  text.replace(text.find("1'bx"), 4, "1'bz");
  EXPECT_EQ(parseCellSpec(text, "constant.toml").functions.at("Y"), "A ? 1'bz : 1'b1");
}

TEST(CellSpec, ASelectReads) {
  std::string text = readFile(test::sourcePath("tests/cases/readers/cell_function_select.toml"));
  text.replace(text.find("A ? A"), 5, "A ? !A : (A & A)");
  EXPECT_EQ(parseCellSpec(text, "select.toml").functions.at("Y"), "A ? !A : (A & A)");
}

TEST(CellSpec, AnOutputWithoutAFunctionFails) {
  expectFailure(cellFailure("cell_no_function.toml"), at("cell_no_function.toml", "Y = \"output\""), "output Y has no function");
}

TEST(CellSpec, APinNameOutsidePlainLettersFails) {
  expectFailure(cellFailure("cell_pin_name.toml"), at("cell_pin_name.toml", "A-1"), "not plain ASCII letters, digits and '_'");
}

TEST(Ports, TheTestInverterMatches) {
  EXPECT_EQ(failure([] { checkPorts(inverter(), readCellSpec(sourcePath("tests/cases/sumplace__testinv_1/cell.toml"))); }), "");
}

TEST(Ports, APinTheSubcktLacksFails) {
  std::string why = failure([] { checkPorts(inverter(), readCellSpec(casePath("cell_extra_pin.toml"))); });
  expectFailure(why, at("cell_extra_pin.toml", "B = "), "pin B is not a port of .subckt sumplace__testinv_1");
}

TEST(Ports, APortWithoutAUseFails) {
  std::string why = failure([] { checkPorts(inverter(), readCellSpec(casePath("cell_missing_pin.toml"))); });
  expectFailure(why, at("cell_missing_pin.toml", "[pins]"), "no use for port VNB");
}

TEST(Ports, TheBuildStopsOnAPinTheSubcktLacks) {
  std::string dir = inverterWith("cell_extra_pin.toml");
  Outcome run = sumplace("build " + dir + " --only-table --out " + dir + "/out" + kProjectFiles);
  EXPECT_NE(run.status, 0);
  EXPECT_NE(run.errors.find(placeInCell(dir, "B = ") + "pin B is not a port"), std::string::npos) << run.errors;
}

TEST(Ports, TheBuildStopsOnAFunctionOfAnUnknownPin) {
  std::string dir = inverterWith("cell_function_unknown_pin.toml");
  Outcome run = sumplace("build " + dir + " --only-table --out " + dir + "/out" + kProjectFiles);
  EXPECT_NE(run.status, 0);
  EXPECT_NE(run.errors.find(placeInCell(dir, "Y = \"A ^ D\"") + "the function of Y: D is not an input pin"), std::string::npos) << run.errors;
}

// the schematic

std::string schematicFailure(const std::string& name) {
  return failure([&] { readSchematic(casePath(name)); });
}

TEST(SchematicNames, DevicesDifferingOnlyInCaseFail) {
  expectFailure(schematicFailure("devices_case.spice"), at("devices_case.spice", "xmn "), "device xmn and device XMN (line 3) differ only in case");
}

TEST(SchematicNames, NetsDifferingOnlyInCaseFail) {
  expectFailure(schematicFailure("nets_case.spice"), at("nets_case.spice", "XMP y"), "net y and net Y (line 2) differ only in case");
}

TEST(SchematicNames, PortsDifferingOnlyInCaseFail) {
  expectFailure(schematicFailure("ports_case.spice"), at("ports_case.spice", ".subckt"), "net a and net A (line 2) differ only in case");
}

TEST(SchematicNames, ANetNameOutsideAsciiFails) {
  expectFailure(schematicFailure("net_name.spice"), at("net_name.spice", "XMN "), "net 'A\xc3\xa9' is not plain ASCII");
}

TEST(SchematicNames, ADeviceNameWithPunctuationFails) {
  expectFailure(schematicFailure("device_name.spice"), at("device_name.spice", "XMN.1"), "device name 'XMN.1' is not plain ASCII");
}

struct GateLength : ::testing::Test {
  RuleTable rules = RuleTable::load(sourcePath("rules/sky130.toml"));
  CellSpec spec = readCellSpec(sourcePath("tests/cases/sumplace__testinv_1/cell.toml"));
  std::string why(const std::string& name) {
    return failure([&] { checkSizing(readSchematic(casePath(name)), spec, rules.sizing(), Template::compute(rules)); });
  }
};

TEST_F(GateLength, TheSizingRuleLengthIsDrawn) {
  ASSERT_EQ(rules.sizing().length, toCoord(0.15));
  EXPECT_EQ(failure([&] { checkLengths(inverter(), rules.sizing()); }), "");
}

TEST_F(GateLength, OneStepLongerFails) {
  expectFailure(why("long_gate.spice"), at("long_gate.spice", "XMP "), "XMP has l=0.155 um");
}

TEST_F(GateLength, OneStepShorterFails) {
  expectFailure(why("short_gate.spice"), at("short_gate.spice", "XMN "), "XMN has l=0.145 um");
}

// generator/solver.toml

std::string settingsFailure(const std::string& name) {
  return failure([&] { loadSolverSettings(casePath(name)); });
}

TEST(SolverSettings, TheProjectFileReads) {
  SolverSettings s = loadSolverSettings(sourcePath("generator/solver.toml"));
  EXPECT_GE(s.rlimit, 1u);
  EXPECT_LE(s.rlimit, kLargestRlimit);
  EXPECT_GT(s.backstopSeconds, 0);
}

TEST(SolverSettings, RlimitAtEachEndIsRead) {
  EXPECT_EQ(loadSolverSettings(casePath("solver_rlimit_least.toml")).rlimit, 1u);
  EXPECT_EQ(loadSolverSettings(casePath("solver_rlimit_most.toml")).rlimit, 4294967295u);
}

TEST(SolverSettings, RlimitJustPastEachEndFails) {
  expectFailure(settingsFailure("solver_rlimit_zero.toml"), at("solver_rlimit_zero.toml", "rlimit ="), "rlimit 0 is outside 1 to 4294967295");
  expectFailure(settingsFailure("solver_rlimit_over.toml"), at("solver_rlimit_over.toml", "rlimit ="),
                "rlimit 4294967296 is outside 1 to 4294967295");
}

TEST(SolverSettings, RlimitAsAFloatFails) {
  expectFailure(settingsFailure("solver_rlimit_float.toml"), at("solver_rlimit_float.toml", "rlimit ="), "whole number");
}

TEST(SolverSettings, SecondsAtEachEndAreRead) {
  EXPECT_DOUBLE_EQ(loadSolverSettings(casePath("solver_seconds_least.toml")).backstopSeconds, 0.001);
  EXPECT_DOUBLE_EQ(loadSolverSettings(casePath("solver_seconds_most.toml")).backstopSeconds, 4000000);
}

TEST(SolverSettings, SecondsJustPastEachEndFail) {
  for (const std::string name : {"solver_seconds_zero.toml", "solver_seconds_under.toml", "solver_seconds_over.toml"})
    expectFailure(settingsFailure(name), at(name, "longest_solve_seconds ="), "is outside 0.0001 to 400000");
}

TEST(SolverSettings, SecondsThatAreNotANumberFail) {
  for (const std::string name : {"solver_seconds_nan.toml", "solver_seconds_inf.toml"})
    expectFailure(settingsFailure(name), at(name, "longest_solve_seconds ="), "finite number");
}

TEST(SolverSettings, AGarbledLineFails) {
  EXPECT_EQ(settingsFailure("solver_garbled.toml").rfind(at("solver_garbled.toml", "rlimit ="), 0), 0u);
}

TEST(SolverSettings, AnUnknownKeyFails) {
  expectFailure(settingsFailure("solver_unknown_key.toml"), at("solver_unknown_key.toml", "seed"), "unknown key 'seed'");
}

// the command line

TEST(CommandLine, RlimitAtEachEndIsTaken) {
  std::string rules = " --rules " + sourcePath("rules/sky130.toml");
  EXPECT_EQ(sumplace("template --rlimit 1" + rules).status, 0);
  EXPECT_EQ(sumplace("template --rlimit 4294967295" + rules).status, 0);
}

TEST(CommandLine, RlimitJustPastEachEndFails) {
  for (const std::string value : {"0", "4294967296"}) {
    Outcome run = sumplace("template --rlimit " + value);
    EXPECT_NE(run.status, 0);
    EXPECT_NE(run.errors.find("--rlimit '" + value + "' is not a whole number from 1 to 4294967295"), std::string::npos) << run.errors;
  }
}

TEST(CommandLine, AGarbledRlimitNamesOptionAndValue) {
  for (const std::string value : {"abc", "-1", "1e3", "12x"}) {
    Outcome run = sumplace("template --rlimit " + value);
    EXPECT_NE(run.status, 0);
    EXPECT_NE(run.errors.find("--rlimit '" + value + "'"), std::string::npos) << run.errors;
  }
}

TEST(CommandLine, AnUnknownSolverNamesOptionAndValue) {
  Outcome run = sumplace("template --solver z4");
  EXPECT_NE(run.status, 0);
  EXPECT_NE(run.errors.find("--solver 'z4' is not api or shim"), std::string::npos) << run.errors;
}

// the shim's answer

std::string answerFailure(const std::string& name) {
  return failure([&] { readShimAnswer(readFile(casePath(name)), casePath(name)); });
}

TEST(ShimAnswer, ReadsEveryLine) {
  ShimAnswer answer = readShimAnswer(readFile(casePath("answer_sat.txt")), casePath("answer_sat.txt"));
  EXPECT_EQ(answer.verdict, "sat");
  EXPECT_EQ(answer.result.rlimitUsed, 1234u);
  EXPECT_DOUBLE_EQ(answer.result.seconds, 0.012);
  EXPECT_EQ(answer.result.values.at("x"), 3);
  EXPECT_EQ(answer.result.values.at("largest"), INT64_MAX);
  EXPECT_EQ(answer.result.values.at("least"), INT64_MIN);
}

TEST(ShimAnswer, UnknownKeepsItsReason) {
  ShimAnswer answer = readShimAnswer(readFile(casePath("answer_unknown.txt")), casePath("answer_unknown.txt"));
  EXPECT_EQ(answer.verdict, "unknown");
  EXPECT_EQ(answer.reason, "max. resource limit exceeded");
}

TEST(ShimAnswer, GarbledNumbersFailWithFileAndLine) {
  expectFailure(answerFailure("answer_garbled_rlimit.txt"), at("answer_garbled_rlimit.txt", "rlimit"), "not a whole number");
  expectFailure(answerFailure("answer_garbled_value.txt"), at("answer_garbled_value.txt", "1.5"), "whole number");
  expectFailure(answerFailure("answer_seconds_nan.txt"), at("answer_seconds_nan.txt", "seconds"), "not a time");
}

TEST(ShimAnswer, ValuesJustPastInt64Fail) {
  expectFailure(answerFailure("answer_value_over.txt"), at("answer_value_over.txt", "value x"), "whole number");
  expectFailure(answerFailure("answer_value_under.txt"), at("answer_value_under.txt", "value x"), "whole number");
}

TEST(ShimAnswer, MissingOrUnknownLinesFail) {
  expectFailure(answerFailure("answer_no_status.txt"), at("answer_no_status.txt", "value x"), "lacks its status");
  expectFailure(answerFailure("answer_unknown_line.txt"), at("answer_unknown_line.txt", "model"), "'model' is not a line");
  expectFailure(answerFailure("answer_two_values.txt"), at("answer_two_values.txt", "value x 4"), "x has a second value");
  expectFailure(answerFailure("answer_verdict.txt"), at("answer_verdict.txt", "status"), "'maybe' is not sat, unsat or unknown");
}

// the build's figures

std::string figuresFailure(const std::string& name) {
  return failure([&] { readFigures(readFile(casePath(name)), casePath(name)); });
}

TEST(FiguresFile, ValuesAtTheirLimitsAreRead) {
  CellFigures f = readFigures(readFile(casePath("figures_limits.txt")), casePath("figures_limits.txt"));
  EXPECT_EQ(f.table.doubled, f.table.landings);
  EXPECT_EQ(f.minima.doubled, 0);
  ASSERT_EQ(f.singles.size(), 2u);
  EXPECT_EQ(f.singles[0].x, 0);
  EXPECT_EQ(f.singles[1].x, f.table.width);
  EXPECT_EQ(f.singles[1].y, 544);
}

TEST(FiguresFile, AGarbledSingleRowFailsWithFileAndLine) {
  expectFailure(figuresFailure("figures_single_garbled.txt"), at("figures_single_garbled.txt", "single"), "x '1e2' is not a whole number");
  expectFailure(figuresFailure("figures_single_short.txt"), at("figures_single_short.txt", "single"), "needs net, place, x, y and reason");
}

TEST(FiguresFile, DoubledLandingsPastEitherEndFail) {
  expectFailure(figuresFailure("figures_doubled_over.txt"), at("figures_doubled_over.txt", "table"), "doubled landings 41 is outside 0 to 40");
  expectFailure(figuresFailure("figures_doubled_under.txt"), at("figures_doubled_under.txt", "table"), "doubled landings -1 is outside 0 to 40");
}

TEST(FiguresFile, SitesAndWidthMustAgree) {
  expectFailure(figuresFailure("figures_sites_zero.txt"), at("figures_sites_zero.txt", "table"), "sites 0 is outside 1");
  expectFailure(figuresFailure("figures_width.txt"), at("figures_width.txt", "table"), "width 2761 is not 30 sites of 92");
}

TEST(FiguresFile, ALandingPastTheCellFails) {
  expectFailure(figuresFailure("figures_x_over.txt"), at("figures_x_over.txt", "single"), "x 2761 lies beyond the cell's width of 2760");
  expectFailure(figuresFailure("figures_x_under.txt"), at("figures_x_under.txt", "single"), "x -1 is outside");
  expectFailure(figuresFailure("figures_y_over.txt"), at("figures_y_over.txt", "single"), "y 545 is outside 0 to 544");
}

TEST(FiguresFile, RepeatedUnknownOrMissingLinesFail) {
  expectFailure(figuresFailure("figures_two_tables.txt"), casePath("figures_two_tables.txt") + ":4: ", "a second table line");
  expectFailure(figuresFailure("figures_unknown_line.txt"), at("figures_unknown_line.txt", "sites"), "'sites' is not a line");
  expectFailure(figuresFailure("figures_no_minima.txt"), at("figures_no_minima.txt", "single"), "one of its solves is missing");
}

TEST(FiguresFile, TheReportsCommandNamesTheLine) {
  std::string out = test::temporaryDirectory("readers_reports");
  Outcome run = sumplace("reports --kit-lef " + out + "/nokit.lef --out " + out + " " + casePath("figures_single_garbled.txt"));
  EXPECT_NE(run.status, 0);
  EXPECT_NE(run.errors.find("figures_single_garbled.txt:5: x '1e2' is not a whole number"), std::string::npos) << run.errors;
}

}  // namespace
}  // namespace sumplace
