#include "drschar/expression.hpp"

#include "gds/layout.hpp"

#include <cctype>
#include <set>

namespace drs {

struct Expression::Node {
    char op = 0;  // 0 name, '1' or '0' constant, '!', '&', '|', '^'
    std::string name;
    std::shared_ptr<const Node> left, right;
};

namespace {

using NodePtr = std::shared_ptr<const Expression::Node>;

class Parser {
public:
    explicit Parser(const std::string& text) : text(text) {}

    NodePtr parse()
    {
        NodePtr node = either();
        skip();
        if (position != text.size())
            fail("unexpected '" + std::string(1, text[position]) + "'");
        return node;
    }

private:
    const std::string& text;
    std::size_t position = 0;

    void fail(const std::string& why) const
    {
        throw Error("expression '" + text + "': " + why + " at character " + std::to_string(position + 1));
    }

    void skip()
    {
        while (position < text.size() && std::isspace(static_cast<unsigned char>(text[position])))
            ++position;
    }

    bool take(char c)
    {
        skip();
        if (position < text.size() && text[position] == c) {
            ++position;
            return true;
        }
        return false;
    }

    static NodePtr join(char op, NodePtr left, NodePtr right)
    {
        auto node = std::make_shared<Expression::Node>();
        node->op = op;
        node->left = std::move(left);
        node->right = std::move(right);
        return node;
    }

    NodePtr either()
    {
        NodePtr node = exclusive();
        while (take('|') || take('+'))
            node = join('|', node, exclusive());
        return node;
    }

    NodePtr exclusive()
    {
        NodePtr node = both();
        while (take('^'))
            node = join('^', node, both());
        return node;
    }

    NodePtr both()
    {
        NodePtr node = unary();
        while (take('&') || take('*'))
            node = join('&', node, unary());
        return node;
    }

    NodePtr unary()
    {
        if (take('!'))
            return join('!', unary(), nullptr);
        if (take('(')) {
            NodePtr node = either();
            if (!take(')'))
                fail("missing ')'");
            return node;
        }
        skip();
        auto node = std::make_shared<Expression::Node>();
        if (position < text.size() && (text[position] == '0' || text[position] == '1')) {
            node->op = text[position++];
            return node;
        }
        std::size_t start = position;
        while (position < text.size() && (std::isalnum(static_cast<unsigned char>(text[position])) || text[position] == '_'))
            ++position;
        if (start == position)
            fail(position < text.size() ? "unexpected '" + std::string(1, text[position]) + "'" : "missing operand");
        node->name = text.substr(start, position - start);
        return node;
    }
};

bool evaluate(const Expression::Node& node, const std::map<std::string, bool>& values, const std::string& text)
{
    switch (node.op) {
    case 0: {
        auto found = values.find(node.name);
        if (found == values.end())
            throw Error("expression '" + text + "': no value for '" + node.name + "'");
        return found->second;
    }
    case '0': return false;
    case '1': return true;
    case '!': return !evaluate(*node.left, values, text);
    case '&': return evaluate(*node.left, values, text) && evaluate(*node.right, values, text);
    case '|': return evaluate(*node.left, values, text) || evaluate(*node.right, values, text);
    default: return evaluate(*node.left, values, text) != evaluate(*node.right, values, text);
    }
}

void collect(const Expression::Node& node, std::set<std::string>& names)
{
    if (node.op == 0)
        names.insert(node.name);
    if (node.left)
        collect(*node.left, names);
    if (node.right)
        collect(*node.right, names);
}

}  // namespace

Expression::Expression(const std::string& text) : source(text), root(Parser(text).parse()) {}

bool Expression::eval(const std::map<std::string, bool>& values) const
{
    if (!root)
        throw Error("empty expression");
    return evaluate(*root, values, source);
}

std::vector<std::string> Expression::names() const
{
    std::set<std::string> names;
    if (root)
        collect(*root, names);
    return {names.begin(), names.end()};
}

}  // namespace drs
